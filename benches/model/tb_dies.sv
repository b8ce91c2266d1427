// ----------------------------------------------------------------------------
// tb_dies.sv    worst cell of each die through a worst-bias hold
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_dies;

    parameter int DIES = 200;

    localparam real FIRST_HOLD_NS = 10.0;
    localparam real HOLD_RATIO    = 1.005;
    localparam real LAST_HOLD_NS  = 1.0e11;

    logic wwl  = 1'b0;
    logic wbl  = 1'b1;
    logic read = 1'b0;

    real leak [0:DIES-1];
    real cap  [0:DIES-1];
    real write_end_ns;
    real hold_ns;
    real previous_hold_ns;
    int  crossed = 0;

    // ------------------------------------------------------------------------
    // die scales
    // ------------------------------------------------------------------------

    initial begin
        string file_name;
        int    fd;
        int    count;
        if (!$value$plusargs("die_scales=%s", file_name))
            $fatal(1, "tb_dies: no +die_scales=FILE given");
        fd = $fopen(file_name, "r");
        if (fd == 0)
            $fatal(1, "tb_dies: cannot open %s", file_name);
        for (int die = 0; die < DIES; die++) begin
            count = $fscanf(fd, "%f %f\n", leak[die], cap[die]);
            if (count != 2)
                $fatal(1, "tb_dies: line %0d of %s unparsed", die + 1, file_name);
        end
        $fclose(fd);
    end

    // ------------------------------------------------------------------------
    // one cell a die, each with its own crossing
    // ------------------------------------------------------------------------

    for (genvar die = 0; die < DIES; die++) begin : dies
        logic q;
        real  previous;
        bit   done = 0;

        gc_cell_model dut (
            .wwl        (wwl),
            .wbl        (wbl),
            .read       (read),
            .shift_up   (1'b0),
            .shift_down (1'b0),
            .q          (q)
        );

        initial begin
            #1;
            dut.leak_scale = leak[die];
            dut.cap_scale  = cap[die];
            previous = dut.gain * (dut.v_one - dut.v_trip);
        end

        always @(negedge read) begin
            if (!done && dut.margin <= dut.trip_margin) begin
                done = 1;
                crossed = crossed + 1;
                $display("die_one_us %0d %0.6g", die, 1.0e-3 * (previous_hold_ns
                         + (hold_ns - previous_hold_ns) * (previous - dut.trip_margin)
                         / (previous - dut.margin)));
            end
            previous = dut.margin;
        end
    end

    // ------------------------------------------------------------------------
    // write a one, hold with the bitline at vss
    // ------------------------------------------------------------------------

    initial begin
        #150 wwl = 1'b1;
        #18  wwl = 1'b0;
        write_end_ns = $realtime;
        #7   wbl = 1'b0;

        previous_hold_ns = 0.0;
        hold_ns = FIRST_HOLD_NS;
        while (hold_ns <= LAST_HOLD_NS && crossed < DIES) begin
            #(write_end_ns + hold_ns - $realtime) read = 1'b1;
            #1 read = 1'b0;
            #0.1 previous_hold_ns = hold_ns;
            hold_ns = hold_ns * HOLD_RATIO;
        end
        $finish;
    end

endmodule

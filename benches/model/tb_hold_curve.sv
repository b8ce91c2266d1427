// ----------------------------------------------------------------------------
// tb_hold_curve.sv    storage levels of the cell model through a hold
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_hold_curve;

    // holds of the retention bench's reads, 10 us doubling to 20,480 us
    localparam int  READS         = 12;
    localparam real FIRST_HOLD_NS = 10.0e3;

    logic wwl      = 1'b0;
    logic wbl_one  = 1'b1;
    logic wbl_zero = 1'b1;
    logic read     = 1'b0;
    logic q_one;
    logic q_zero;

    gc_cell_model one  (.wwl(wwl), .wbl(wbl_one),  .read(read), .shift_up(1'b0), .shift_down(1'b0), .q(q_one));
    gc_cell_model zero (.wwl(wwl), .wbl(wbl_zero), .read(read), .shift_up(1'b0), .shift_down(1'b0), .q(q_zero));

    real write_end_ns;
    real hold_ns;

    // write, then each state held at its worst bias
    initial begin
        #145 wbl_zero = 1'b0;
        #5   wwl      = 1'b1;
        #18  wwl      = 1'b0;
        write_end_ns  = $realtime;
        #7   wbl_one  = 1'b0;
        wbl_zero      = 1'b1;

        $display("hold_us,store_one_v,store_zero_v");
        hold_ns = FIRST_HOLD_NS;
        for (int k = 0; k < READS; k++) begin
            #(write_end_ns + hold_ns - $realtime) read = 1'b1;
            #1 read = 1'b0;
            $display("%0.6g,%0.6g,%0.6g", hold_ns * 1.0e-3, one.v, zero.v);
            hold_ns = hold_ns * 2.0;
        end
        $finish;
    end

endmodule

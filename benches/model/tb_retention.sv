// ----------------------------------------------------------------------------
// tb_retention.sv    worst-bias retention of the cell model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_retention;

    // Reads follow a geometric series of holds, 0.5% apart, and each crossing
    // is interpolated between the two reads around it.
    localparam real FIRST_HOLD_NS = 10.0;
    localparam real HOLD_RATIO    = 1.005;

    real last_hold_ns;

    logic wwl        = 1'b0;
    logic wbl_one    = 1'b1;
    logic wbl_zero   = 1'b1;
    logic read       = 1'b0;
    logic q_one;
    logic q_zero;

    gc_cell_model one (
        .wwl        (wwl),
        .wbl        (wbl_one),
        .read       (read),
        .shift_up   (1'b0),
        .shift_down (1'b0),
        .q          (q_one)
    );

    gc_cell_model zero (
        .wwl        (wwl),
        .wbl        (wbl_zero),
        .read       (read),
        .shift_up   (1'b0),
        .shift_down (1'b0),
        .q          (q_zero)
    );

    // ------------------------------------------------------------------------
    // write, then the worst bias for each state
    // ------------------------------------------------------------------------

    real    hold_ns;
    real    previous_hold_ns;
    real    one_margin;
    real    zero_margin;
    real    previous_one;
    real    previous_zero;
    real    one_crossing_ns;
    real    zero_crossing_ns;
    real    write_end_ns;
    bit     one_crossed;
    bit     zero_crossed;
    bit     print_levels;

    initial begin
        if (!$value$plusargs("last_hold_ns=%f", last_hold_ns))
            $fatal(1, "tb_retention: no +last_hold_ns given");
        print_levels = $test$plusargs("levels");

        // same sequence as the cell and hold benches
        #145 wbl_zero = 1'b0;
        #5   wwl      = 1'b1;
        #18  wwl      = 1'b0;
        write_end_ns  = $realtime;
        #7   wbl_one  = 1'b0;
        wbl_zero      = 1'b1;

        one_crossed      = 0;
        zero_crossed     = 0;
        previous_hold_ns = 0.0;
        previous_one     = one.gain * (one.v_one - one.v_trip);
        previous_zero    = zero.gain * (zero.v_trip - zero.v_zero);
        $display("model_fresh_one = %0.6g", one.v_one);
        $display("model_fresh_zero = %0.6g", zero.v_zero);

        // +levels lists both storage levels at every read, for the datasheet's plot
        if (print_levels)
            $display("hold_us,store_one_v,store_zero_v");

        hold_ns = FIRST_HOLD_NS;
        while (hold_ns <= last_hold_ns && !(one_crossed && zero_crossed)) begin
            #(write_end_ns + hold_ns - $realtime) read = 1'b1;
            #1 read = 1'b0;
            one_margin  = one.margin;
            zero_margin = -zero.margin;
            if (print_levels)
                $display("%0.6g,%0.6g,%0.6g", hold_ns * 1.0e-3, one.v, zero.v);
            if (!one_crossed && q_one !== 1'b1 && one_margin > 0.0)
                $fatal(1, "tb_retention: q of the one disagrees with its margin");
            if (!one_crossed && one_margin <= one.trip_margin) begin
                one_crossed = 1;
                one_crossing_ns = previous_hold_ns + (hold_ns - previous_hold_ns)
                    * (previous_one - one.trip_margin) / (previous_one - one_margin);
            end
            if (!zero_crossed && zero_margin <= zero.trip_margin) begin
                zero_crossed = 1;
                zero_crossing_ns = previous_hold_ns + (hold_ns - previous_hold_ns)
                    * (previous_zero - zero.trip_margin) / (previous_zero - zero_margin);
            end
            previous_hold_ns = hold_ns;
            previous_one     = one_margin;
            previous_zero    = zero_margin;
            hold_ns          = hold_ns * HOLD_RATIO;
        end

        // a state that never crosses within the run prints no figure
        if (one_crossed)
            $display("model_one_us = %0.6g", one_crossing_ns * 1.0e-3);
        if (zero_crossed)
            $display("model_zero_us = %0.6g", zero_crossing_ns * 1.0e-3);
        $display("model_last_hold_us = %0.6g", previous_hold_ns * 1.0e-3);
        $finish;
    end

endmodule

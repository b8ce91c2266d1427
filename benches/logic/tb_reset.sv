// ----------------------------------------------------------------------------
// tb_reset.sv    reset test: no unknown output after reset
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_reset;

    // Inputs start unknown, as after power-up, until the reset pins act. we
    // and d stay unknown throughout, because the host may leave them so while
    // test is low.
    logic       SRAM_clock;
    logic       address_reset;
    logic       test;
    logic       we;
    logic [7:0] d;
    logic [3:0] row;
    logic       phase;
    logic       test_write, test_data, shift_up, shift_down, inhibit, wbl_low, fail_out;

    int unknowns = 0;

    eistor_ctrl dut (.*);

    function automatic int count_unknowns(input logic [11:0] outputs);
        int found = 0;
        for (int bit_index = 0; bit_index < 12; bit_index++)
            if ($isunknown(outputs[bit_index])) found++;
        return found;
    endfunction

    task automatic check(input string where);
        int found;
        found = count_unknowns({row, phase, test_write, test_data, shift_up, shift_down,
                                inhibit, wbl_low, fail_out});
        if (found != 0)
            $display("FAIL %s: %0d unknown outputs, row %b phase %b self-test %b", where, found,
                     row, phase, {test_write, test_data, shift_up, shift_down, inhibit, wbl_low, fail_out});
        unknowns += found;
    endtask

    initial begin
        #10 begin
            address_reset = 1'b1;
            test = 1'b0;
        end
        #10 SRAM_clock = 1'b0;
        #10 address_reset = 1'b0;
        #1 check("after reset");

        // clocks with test low and we and d unknown
        repeat (2) begin
            #49 SRAM_clock = 1'b1;
            #1 check("clock high, test low");
            #49 SRAM_clock = 1'b0;
            #1 check("clock low, test low");
        end

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule

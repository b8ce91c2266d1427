// ----------------------------------------------------------------------------
// tb_reset.sv    reset test: no unknown output after reset
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_reset;

    // Inputs start unknown, as after power-up, until the reset pins act.
    logic       SRAM_clock;
    logic       address_reset;
    logic       test;
    logic       we;
    logic [7:0] d;
    logic [3:0] row;
    logic       phase;
    logic       test_write, test_data, shift_up, shift_down, inhibit, wbl_low, fail_out;

    eistor_ctrl dut (.*);

    initial begin
        #10 begin
            address_reset = 1'b1;
            test = 1'b0;
        end
        #10 SRAM_clock = 1'b0;
        #10 address_reset = 1'b0;
        #1 $display("reset_unknowns = %0d",
                    count_unknowns({row, phase, test_write, test_data, shift_up, shift_down, inhibit, wbl_low, fail_out}));
        $finish;
    end

    function automatic int count_unknowns(input logic [10:0] outputs);
        int found = 0;
        for (int bit_index = 0; bit_index < 11; bit_index++)
            if ($isunknown(outputs[bit_index])) found++;
        return found;
    endfunction

endmodule

// ----------------------------------------------------------------------------
// tb_eistor_ctrl.sv    self-checking testbench of the pointer logic
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_eistor_ctrl;

    logic       SRAM_clock = 1'b0;
    logic       address_reset = 1'b0;
    logic       test = 1'b0;
    logic       we = 1'b0;
    logic [7:0] d = 8'h00;
    logic [3:0] row;
    logic       phase;
    logic       test_write, test_data, shift_up, shift_down, inhibit, wbl_low, fail_out;

    int failures = 0;

    eistor_ctrl dut (.*);

    // ------------------------------------------------------------------------
    // helpers
    // ------------------------------------------------------------------------

    task automatic clock_cycle();
        #50 SRAM_clock = 1'b1;
        #50 SRAM_clock = 1'b0;
        #1;
    endtask

    task automatic expect_byte(input int address, input string where);
        if ({row, phase} !== address[4:0]) begin
            failures++;
            $display("FAIL %s: byte %0d expected, row %0d phase %0d", where, address, row, phase);
        end
    endtask

    task automatic expect_self_test_idle(input string where);
        if ({test_write, test_data, shift_up, shift_down, inhibit, wbl_low, fail_out} !== 7'b0) begin
            failures++;
            $display("FAIL %s: self-test outputs %b", where,
                     {test_write, test_data, shift_up, shift_down, inhibit, fail_out});
        end
    endtask

    // ------------------------------------------------------------------------
    // sequence
    // ------------------------------------------------------------------------

    initial begin
        #10 address_reset = 1'b1;
        #20 address_reset = 1'b0;
        expect_byte(0, "after address_reset");
        expect_self_test_idle("after power-up with test low");

        // the pointer walks every byte and wraps
        for (int address = 0; address < 40; address++) begin
            expect_byte(address % 32, "walk");
            clock_cycle();
        end

        // address_reset while the clock is high: the next access is byte 0
        repeat (6) clock_cycle();
        #50 SRAM_clock = 1'b1;
        #10 address_reset = 1'b1;
        #10 address_reset = 1'b0;
        #30 SRAM_clock = 1'b0;
        #1 expect_byte(0, "reset during clock high");
        clock_cycle();
        expect_byte(1, "first access after reset during clock high");

        // address_reset released on the falling edge itself
        #50 SRAM_clock = 1'b1;
        #40 address_reset = 1'b1;
        #10 begin
            address_reset = 1'b0;
            SRAM_clock = 1'b0;
        end
        #1 expect_byte(0, "reset released on the falling edge");

        // address_reset held across clock edges keeps byte 0
        address_reset = 1'b1;
        repeat (3) clock_cycle();
        expect_byte(0, "reset held");
        address_reset = 1'b0;

        // test low keeps the self-test cleared whatever the clock does
        repeat (3) clock_cycle();
        expect_self_test_idle("clocks with test low");

        $display("failures = %0d", failures);
        $finish;
    end

endmodule

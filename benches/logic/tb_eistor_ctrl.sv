// ----------------------------------------------------------------------------
// tb_eistor_ctrl.sv    self-checking testbench of the pointer and self-test
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_eistor_ctrl;

    logic       SRAM_clock = 1'b0;
    logic       address_reset = 1'b0;
    logic       test = 1'b0;
    logic       we = 1'b0;
    wire  [7:0] d;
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
                     {test_write, test_data, shift_up, shift_down, inhibit, wbl_low, fail_out});
        end
    endtask

    // ------------------------------------------------------------------------
    // self-test host and array stand-in
    // ------------------------------------------------------------------------

    // The stand-in keeps what the self-test writes and returns it on reads,
    // with the bits of flips[] inverted on the pass that it names.
    localparam int HIGH_NS   = 30;
    localparam int PERIOD_NS = 100;

    logic [7:0]  memory [32];
    logic [7:0]  flips  [8][32];
    logic [7:0]  host_d;
    logic        host_drives = 1'b0;

    assign d = host_drives ? host_d : 8'bz;

    function automatic logic [6:0] outputs();
        return {test_write, test_data, shift_up, shift_down, inhibit, wbl_low, fail_out};
    endfunction

    // outputs that the core should see at rising edge k of a self-test
    // started on edge 0 with a wait count of n and a map of planted rows
    function automatic logic [6:0] expected_outputs(input int k, input int n, input int address,
                                                    input logic [15:0] map);
        int round_length = 96 + n;
        int report_start = 2 + 4 * round_length;
        int offset;
        int round_index;
        logic inverse;
        if (k < 2) return 7'b0;
        if (k >= report_start + 16) return 7'b0;
        if (k >= report_start) return {6'b0, map[15 - (k - report_start)]};
        round_index = (k - 2) / round_length;
        offset      = (k - 2) % round_length;
        inverse     = round_index >= 2;
        if (offset < 32)
            return {1'b1, address[1] ^ address[0] ^ inverse, 2'b00, 1'b1, 2'b00};
        if (offset < 32 + n)
            return {4'b0000, 1'b1, round_index % 2 == 0 && offset >= 33, 1'b0};
        if (offset < 64 + n)
            return {3'b000, 1'b1, 1'b1, 2'b00};
        return {2'b00, 1'b1, 1'b0, 1'b1, 2'b00};
    endfunction

    // shifted-read pass of edge k, 0 to 7 in order, or -1 outside the reads
    function automatic int pass_of(input int k, input int n);
        int round_length = 96 + n;
        int offset = (k - 2) % round_length;
        if (k < 2 || k >= 2 + 4 * round_length || offset < 32 + n) return -1;
        return 2 * ((k - 2) / round_length) + (offset >= 64 + n);
    endfunction

    // One self-test clock: the outputs are checked just before the rising
    // edge and 5 ns after it, and the stand-in answers a read 15 ns after it.
    task automatic self_test_clock(input int k, input int n, input logic [15:0] map,
                                   input string where);
        logic [6:0] settled;
        int address;
        int pass;
        #(PERIOD_NS - HIGH_NS - 1);
        settled = outputs();
        address = {row, phase};
        pass    = pass_of(k, n);
        #1 SRAM_clock = 1'b1;
        #5;
        if (settled !== expected_outputs(k, n, address, map) || outputs() !== settled) begin
            failures++;
            $display("FAIL %s: edge %0d byte %0d outputs %b before, %b after, %b expected", where,
                     k, address, settled, outputs(), expected_outputs(k, n, address, map));
        end
        if (test_write) memory[address] = {8{test_data}};
        #10;
        if (!we) begin
            host_d      = memory[address] ^ (pass >= 0 ? flips[pass][address] : 8'h00);
            host_drives = 1'b1;
        end
        #(HIGH_NS - 15) SRAM_clock = 1'b0;
        #1;
        if (!we) host_drives = 1'b0;
    endtask

    // a self-test from its first write clock for a number of edges, with
    // its outputs and fail map checked on every edge
    task automatic run_self_test(input int n, input logic [15:0] map, input int edges,
                                 input string where);
        we = 1'b1;
        for (int k = 0; k < edges; k++) begin
            if (k < 2) begin
                host_d      = k == 0 ? n[15:8] : n[7:0];
                host_drives = 1'b1;
            end else begin
                we          = 1'b0;
                host_drives = 1'b0;
            end
            self_test_clock(k, n, map, where);
        end
    endtask

    function automatic int full_length(input int n);
        return 2 + 4 * (96 + n) + 16 + 4;
    endfunction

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

        // a test level without a rising edge starts nothing
        #20 test = 1'b1;
        #1000 expect_self_test_idle("test high, clock idle");
        #50 SRAM_clock = 1'b1;
        #30 SRAM_clock = 1'b0;
        #20 SRAM_clock = 1'b1;
        test = 1'b0;
        #10 test = 1'b1;
        #20 SRAM_clock = 1'b0;
        #1000 expect_self_test_idle("test raised while the clock was high");
        test = 1'b0;
        #49;

        // misreads planted in rows 0, 6, 9 and 15, one pass each
        for (int pass_index = 0; pass_index < 8; pass_index++)
            for (int address = 0; address < 32; address++)
                flips[pass_index][address] = 8'h00;
        flips[0][1]  = 8'h01;
        flips[3][12] = 8'h80;
        flips[5][19] = 8'h10;
        flips[6][30] = 8'hff;
        test = 1'b1;
        run_self_test(3, 16'b1000_0010_0100_0001, full_length(3), "self-test, wait 3");

        // test low during a clock high clears the self-test at once
        for (int address = 0; address < 32; address++) flips[3][address] = 8'h00;
        test = 1'b0;
        #10 test = 1'b1;
        run_self_test(2, 16'h0000, 50, "self-test cut short");
        #69 SRAM_clock = 1'b1;
        #10;
        if (!shift_down) begin
            failures++;
            $display("FAIL self-test cut short: no shifted read running at edge 50");
        end
        test = 1'b0;
        #1 expect_self_test_idle("test low during the shifted reads");
        #19 SRAM_clock = 1'b0;
        #50;

        // a read clock first, then the count; no misreads
        for (int address = 0; address < 32; address++)
            for (int pass_index = 0; pass_index < 8; pass_index++)
                flips[pass_index][address] = 8'h00;
        test = 1'b1;
        we   = 1'b0;
        self_test_clock(0, 1, 16'h0000, "read clock before the count");
        run_self_test(1, 16'h0000, full_length(1), "self-test, wait 1");
        test = 1'b0;

        $display("failures = %0d", failures);
        $finish;
    end

endmodule

// ----------------------------------------------------------------------------
// tb_eistor_model.sv    self-test of the macro model with weak cells
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_eistor_model;

    // ------------------------------------------------------------------------
    // host timing, ns from each rising edge
    // ------------------------------------------------------------------------

    localparam int PERIOD_NS    = 100;
    localparam int TEST_PERIOD  = 1000;
    localparam int HOLD_PERIOD  = 10000;
    localparam int HIGH_NS      = 30;
    localparam int PINS_NS      = 40;
    localparam int DRIVE_NS     = 45;
    localparam int SAMPLE_NS    = 20;
    localparam int REFRESH_GAP  = 16;

    // With the 10 us clock of the hold this is a wait of 2 ms, which every
    // nominal cell passes at the fitted corner and every planted weak cell
    // fails. +wait_count=N overrides it.
    localparam int WAIT_COUNT   = 200;

    logic       SRAM_clock    = 1'b0;
    logic       address_reset = 1'b0;
    logic       test;
    logic       we            = 1'b0;
    logic       refresh       = 1'b0;
    logic [3:0] ra            = 4'd0;
    logic [7:0] host_d;
    logic       host_drives   = 1'b0;
    wire  [7:0] d;
    logic       fail_out;

    int failures = 0;
    int wait_count;

    assign d = host_drives ? host_d : 8'bz;

    eistor_model dut (.*);

    // ------------------------------------------------------------------------
    // host
    // ------------------------------------------------------------------------

    logic [7:0] sampled;
    logic       sampled_fail;

    `include "host.svh"

    // Refresh follows the host's rule, one edge every REFRESH_GAP falling
    // clock edges, ra set 5 ns ahead, rows in turn.
    logic refresh_on = 1'b0;
    int   refresh_edges = 0;
    int   refresh_count = 0;

    always @(negedge SRAM_clock)
        if (refresh_on && ++refresh_count == REFRESH_GAP) begin
            refresh_count = 0;
            #5 refresh = !refresh;
            refresh_edges++;
            if (!refresh) ra = ra + 4'd1;
        end

    // ------------------------------------------------------------------------
    // array inspection
    // ------------------------------------------------------------------------

    // Each cell's level is compared with the checkerboard or its inverse at
    // the end of every pattern write.
    int   pattern_errors = 0;
    event check_pattern;
    logic check_inverse;

    genvar r, c;
    for (r = 0; r < 16; r++) begin : rows
        for (c = 0; c < 16; c++) begin : columns
            always @(check_pattern) begin
                logic one;
                one = dut.rows[r].columns[c].storage.v > dut.rows[r].columns[c].storage.v_trip;
                if (one !== ((r % 2) ^ (c % 2) ^ check_inverse)) begin
                    pattern_errors++;
                    if (pattern_errors <= 4)
                        $display("FAIL pattern: row %0d column %0d holds %.3f V, %0d expected",
                                 r, c, dut.rows[r].columns[c].storage.v, (r % 2) ^ (c % 2) ^ check_inverse);
                end
            end
        end
    end

    int writes_done = 0;

    always @(negedge dut.test_write)
        if (test === 1'b1) begin
            check_inverse = writes_done >= 2;
            writes_done++;
            -> check_pattern;
        end

    // weak cells, set by row and column
    task automatic weaken(input int row, input int column, input real leak, input real cap);
        case (16 * row + column)
            16 * 3 + 6:   begin dut.rows[3].columns[6].storage.leak_scale   = leak; dut.rows[3].columns[6].storage.cap_scale   = cap; end
            16 * 12 + 1:  begin dut.rows[12].columns[1].storage.leak_scale  = leak; dut.rows[12].columns[1].storage.cap_scale  = cap; end
            16 * 7 + 10:  begin dut.rows[7].columns[10].storage.leak_scale  = leak; dut.rows[7].columns[10].storage.cap_scale  = cap; end
            16 * 14 + 15: begin dut.rows[14].columns[15].storage.leak_scale = leak; dut.rows[14].columns[15].storage.cap_scale = cap; end
            16 * 0 + 0:   begin dut.rows[0].columns[0].storage.leak_scale   = leak; dut.rows[0].columns[0].storage.cap_scale   = cap; end
            16 * 9 + 13:  begin dut.rows[9].columns[13].storage.leak_scale  = leak; dut.rows[9].columns[13].storage.cap_scale  = cap; end
            default: $fatal(1, "no weak-cell site at row %0d column %0d", row, column);
        endcase
    endtask

    task automatic restore_all();
        weaken(3, 6, 1.0, 1.0);
        weaken(12, 1, 1.0, 1.0);
        weaken(7, 10, 1.0, 1.0);
        weaken(14, 15, 1.0, 1.0);
        weaken(0, 0, 1.0, 1.0);
        weaken(9, 13, 1.0, 1.0);
    endtask

    // ------------------------------------------------------------------------
    // self-test run
    // ------------------------------------------------------------------------

    // The host raises test 10 ns after a falling edge, gives the count on the
    // first two clocks, keeps we low and reads the 16-bit map after the last
    // shifted read. The self-test is clocked at 1 MHz and the hold at
    // 100 kHz, because every read of the cell model costs simulator time.
    task automatic self_test(input int count, input logic [15:0] expected, input string where);
        logic [15:0] map;
        int early;
        writes_done    = 0;
        pattern_errors = 0;
        run_self_test(count, TEST_PERIOD, HOLD_PERIOD, map, early);
        if (map !== expected || early != 0 || writes_done != 4 || pattern_errors != 0) begin
            failures += $countones(map ^ expected) + $countbits(map, 1'bx, 1'bz) + early
                        + (writes_done != 4) + pattern_errors;
            $display("FAIL %s: map %b, %b expected, fail_out high %0d times outside the report, %0d pattern writes, %0d cells off the pattern",
                     where, map, expected, early, writes_done, pattern_errors);
        end else
            $display("%s: map %b", where, map);
    endtask

    // ------------------------------------------------------------------------
    // sequence
    // ------------------------------------------------------------------------

    logic [7:0] image [32];
    int         cycles, edges;
    logic [4:0] address;

    // watchdog in simulated time, well past the longest legal sequence
    initial begin
        #1;
        #(20.0 * HOLD_PERIOD * (4 * (96 + wait_count) + 100));
        $fatal(1, "logic bench: still running at %0t", $realtime);
    end

    initial begin
        if (!$value$plusargs("wait_count=%d", wait_count)) wait_count = WAIT_COUNT;
        // test starts unknown, as at power-up, and its fall clears the self-test
        #5 begin
            address_reset = 1'b1;
            test          = 1'b0;
        end
        #20 address_reset = 1'b0;
        #(PERIOD_NS - 25 - PINS_NS);

        // port writes and reads, refresh running
        refresh_on = 1'b1;
        for (int address = 0; address < 32; address++) image[address] = 8'(address * 37 + 11);
        we = 1'b1;
        #(DRIVE_NS - PINS_NS) begin
            host_d      = image[0];
            host_drives = 1'b1;
        end
        #(PERIOD_NS - DRIVE_NS);
        for (int address = 0; address < 32; address++)
            clock(address < 31, image[(address + 1) % 32]);
        for (int address = 0; address < 32; address++) begin
            clock(1'b0, 8'h00);
            if (sampled !== image[address]) begin
                failures++;
                $display("FAIL port read: byte %0d read %h, %h written", address, sampled, image[address]);
            end
        end
        if (refresh_edges == 0 || dut.refresh_cycles != refresh_edges) begin
            failures++;
            $display("FAIL refresh: %0d refresh cycles for %0d edges", dut.refresh_cycles, refresh_edges);
        end

        // a good die passes
        self_test(wait_count, 16'h0000, "good die");

        // three leaky write devices and three small storage gates, each in a
        // row of its own and on both phases
        weaken(0, 0, 100.0, 1.0);
        weaken(3, 6, 50.0, 1.0);
        weaken(12, 1, 30.0, 1.0);
        weaken(7, 10, 1.0, 0.3);
        weaken(9, 13, 1.0, 0.2);
        weaken(14, 15, 1.0, 0.4);
        self_test(wait_count, 16'b0101_0010_1000_1001, "leaky rows 0, 3, 12, small rows 7, 9, 14");
        restore_all();

        // A test level without a rising edge starts nothing, and refresh runs.
        cycles = dut.port_cycles;
        edges  = dut.refresh_cycles;
        SRAM_clock = 1'b1;
        #10 test = 1'b1;
        #20 SRAM_clock = 1'b0;
        #3000 refresh = !refresh;
        #200;
        if (dut.port_cycles != cycles + 1 || dut.refresh_cycles != edges + 1
            || dut.inhibit !== 1'b0 || dut.test_write !== 1'b0 || fail_out !== 1'b0) begin
            failures++;
            $display("FAIL level test: %0d port and %0d refresh cycles, 1 and 1 expected, inhibit %b, test_write %b",
                     dut.port_cycles - cycles, dut.refresh_cycles - edges, dut.inhibit, dut.test_write);
        end
        test = 1'b0;
        #70;

        // V13: refresh rises, test rises 30 ns later, refresh falls during the
        // pattern write and is dropped. Test falls in the first clock of the
        // hold, 60 ns before a read, and the read's data is valid 20 ns after
        // its edge.
        refresh_on = 1'b0;
        refresh    = 1'b0;
        #100;
        writes_done    = 0;
        pattern_errors = 0;
        edges          = dut.refresh_cycles;
        fork
            begin
                @(negedge SRAM_clock) #5 refresh = 1'b1;
                #30 test = 1'b1;
                repeat (11) @(negedge SRAM_clock);
                #5 refresh = 1'b0;
                if (dut.inhibit_held !== 1'b1) begin
                    failures++;
                    $display("FAIL V13: inhibit off during the pattern write");
                end
                repeat (24) @(negedge SRAM_clock);
                #10 test = 1'b0;
            end
            begin
                clock(1'b1, 8'h00);
                clock(1'b1, 8'h04);
                clock(1'b0, 8'h00);
                repeat (33) clock(1'b0, 8'h00);
            end
        join
        address = {dut.pointer_row, dut.pointer_phase};
        clock(1'b0, 8'h00);
        if (sampled !== {8{address[1] ^ address[0]}} || dut.refresh_cycles != edges + 1
            || pattern_errors != 0 || writes_done != 1) begin
            failures++;
            $display("FAIL V13: byte %0d read %h 20 ns after its edge, %0d refresh cycles, 1 expected",
                     address, sampled, dut.refresh_cycles - edges);
        end
        repeat (4) clock(1'b0, 8'h00);
        if (dut.refresh_cycles != edges + 1) begin
            failures++;
            $display("FAIL V13: refresh dropped during the inhibit ran later");
        end

        $display("failures = %0d", failures);
        $finish;
    end

endmodule

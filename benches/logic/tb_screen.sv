// ----------------------------------------------------------------------------
// tb_screen.sv    self-test screen over weak-cell strength and wait
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_screen;

    localparam int PERIOD_NS = 1000;
    localparam int HOLD_NS   = 10000;
    localparam int HIGH_NS   = 30;
    localparam int PINS_NS   = 40;
    localparam int DRIVE_NS  = 45;
    localparam int SAMPLE_NS = 20;

    // Rows 0 to 6 each hold one leaky write device and rows 8 to 14 one small
    // storage gate, weakest last. Rows 7 and 15 are nominal.
    localparam int STRENGTHS = 7;

    function automatic real leak(input int index);
        case (index)
            0: return 2.0;   1: return 3.0;   2: return 5.0;   3: return 10.0;
            4: return 20.0;  5: return 50.0;  default: return 100.0;
        endcase
    endfunction

    function automatic real cap(input int index);
        case (index)
            0: return 0.9;   1: return 0.8;   2: return 0.7;   3: return 0.6;
            4: return 0.5;   5: return 0.4;   default: return 0.2;
        endcase
    endfunction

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
    logic [7:0] sampled;
    logic       sampled_fail;

    assign d = host_drives ? host_d : 8'bz;

    eistor_model dut (.*);

    // weak cells, on a different column in each row
    genvar r;
    for (r = 0; r < STRENGTHS; r++) begin : leaky_cells
        initial #1 dut.rows[r].columns[(5 * r + 2) % 16].storage.leak_scale = leak(r);
    end
    for (r = 0; r < STRENGTHS; r++) begin : small_cells
        initial #1 dut.rows[r + 8].columns[(3 * r + 7) % 16].storage.cap_scale = cap(r);
    end

    `include "host.svh"

    // The self-test runs at 1 MHz and its hold at 100 kHz, so the wait is
    // ten times the count in us.
    task automatic self_test(input int count, output logic [15:0] map);
        int early;
        run_self_test(count, PERIOD_NS, HOLD_NS, map, early);
    endtask

    // ------------------------------------------------------------------------
    // sweep
    // ------------------------------------------------------------------------

    int          waits [$];
    int          count;
    string       list;
    string       item;
    int          comma;
    logic [15:0] map;
    int          caught_leaky;
    int          caught_small;

    initial begin
        if (!$value$plusargs("waits=%s", list)) list = "500,1000,1500,2000,2500,3000,3500,4000";
        while (list.len() > 0) begin
            comma = 0;
            while (comma < list.len() && list[comma] != ",") comma++;
            item = list.substr(0, comma - 1);
            if (item.atoi() <= 0 || item.atoi() % (HOLD_NS / 1000) != 0 || item.atoi() * 1000 / HOLD_NS > 65535)
                $fatal(1, "screen: wait '%s' us is not a multiple of %0d us from 1 to 65535 counts",
                       item, HOLD_NS / 1000);
            waits.push_back(item.atoi());
            if (comma < list.len() - 1) list = list.substr(comma + 1, list.len() - 1);
            else list = "";
        end

        // test starts unknown, as at power-up, and its fall clears the self-test
        #5 begin
            address_reset = 1'b1;
            test          = 1'b0;
        end
        #20 address_reset = 1'b0;
        #(PERIOD_NS - 25 - PINS_NS);

        // one line a wait: 1 where the row failed, then the share caught
        $write("wait_us   leak");
        for (int index = 0; index < STRENGTHS; index++) $write(" %5.1f", leak(index));
        $write("   cap");
        for (int index = 0; index < STRENGTHS; index++) $write(" %5.1f", cap(index));
        $display("   nominal   leaky_share   small_share");
        foreach (waits[index]) begin
            count = waits[index] * 1000 / HOLD_NS;
            self_test(count, map);
            caught_leaky = 0;
            caught_small = 0;
            $write("%7d       ", count * HOLD_NS / 1000);
            for (int row = 0; row < STRENGTHS; row++) begin
                $write(" %5d", map[row]);
                caught_leaky += map[row];
            end
            $write("      ");
            for (int row = 8; row < 8 + STRENGTHS; row++) begin
                $write(" %5d", map[row]);
                caught_small += map[row];
            end
            $display("        %0d%0d   %11.2f   %11.2f", map[7], map[15], caught_leaky / real'(STRENGTHS), caught_small / real'(STRENGTHS));
        end
        $finish;
    end

endmodule

// ----------------------------------------------------------------------------
// host.svh    loader host and self-test sequence of the model benches
// ----------------------------------------------------------------------------

// The including module declares the pins, host_d, host_drives, sampled and
// sampled_fail, and the timing PERIOD_NS, HIGH_NS, PINS_NS, DRIVE_NS and
// SAMPLE_NS in ns from each rising edge.

// One clock period from a rising edge. The pins for the next edge move
// 10 ns after the falling edge, and the host drives d 5 ns after we.
task automatic clock(input logic next_we, input logic [7:0] next_d,
                     input int period = PERIOD_NS);
    SRAM_clock   = 1'b1;
    sampled_fail = fail_out;
    #SAMPLE_NS sampled = d;
    #(HIGH_NS - SAMPLE_NS) SRAM_clock = 1'b0;
    #(PINS_NS - HIGH_NS) begin
        we          = next_we;
        host_drives = 1'b0;
    end
    #(DRIVE_NS - PINS_NS) begin
        host_d      = next_d;
        host_drives = next_we;
    end
    #(period - DRIVE_NS);
endtask

// rising edges of the waits, counted from the first edge with test high
function automatic logic in_hold(input int k, input int count);
    int offset = (k - 2) % (96 + count);
    return k >= 2 && k < 2 + 4 * (96 + count) && offset >= 32 && offset < 32 + count;
endfunction

// A whole self-test from test rising: the count loaded on the first two
// clocks, every wait clocked at hold_period and the rest at test_period, and
// two clocks after the report. early counts fail_out high outside the report.
task automatic run_self_test(input int count, input int test_period, input int hold_period,
                             output logic [15:0] map, output int early);
    int report_start = 2 + 4 * (96 + count);
    early = 0;
    test  = 1'b1;
    we    = 1'b1;
    #(DRIVE_NS - PINS_NS) begin
        host_d      = count[15:8];
        host_drives = 1'b1;
    end
    #(PERIOD_NS - DRIVE_NS);
    for (int k = 0; k < report_start + 16 + 2; k++) begin
        clock(k == 0, count[7:0], in_hold(k, count) ? hold_period : test_period);
        if (k < report_start && sampled_fail !== 1'b0) early++;
        if (k >= report_start && k < report_start + 16) map[15 - (k - report_start)] = sampled_fail;
        if (k >= report_start + 16 && sampled_fail !== 1'b0) early++;
    end
    test = 1'b0;
    repeat (2) clock(1'b0, 8'h00);
endtask

// ----------------------------------------------------------------------------
// eistor_model.sv    behavioural model of the Eistor macro
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module eistor_model (
    inout  wire  [7:0] d,
    input  logic       we,
    input  logic       address_reset,
    input  logic       SRAM_clock,
    input  logic [3:0] ra,
    input  logic       refresh,
    input  logic       test,
    output logic       fail_out
);

    // ------------------------------------------------------------------------
    // cycle timing, ns from the grant
    // ------------------------------------------------------------------------

    localparam realtime ARBITRATION     = 0.5;
    localparam realtime DRIVE_START     = 2.0;
    localparam realtime WRITE_START     = 3.0;
    localparam realtime WRITE_END       = 19.0;
    localparam realtime DRIVE_END       = 20.0;
    localparam realtime STROBE          = 10.0;
    localparam realtime PORT_LOAD       = 13.0;
    localparam realtime WRITE_BACK      = 12.0;
    localparam realtime READ_CYCLE_END  = 25.0;
    localparam realtime WRITE_CYCLE_END = 25.0;
    localparam realtime REFRESH_END     = 35.0;

    // ------------------------------------------------------------------------
    // pointer and self-test logic
    // ------------------------------------------------------------------------

    logic [3:0] pointer_row;
    logic       pointer_phase;
    logic       test_write, test_data, shift_up, shift_down, inhibit, wbl_low;

    eistor_ctrl logic_block (
        .SRAM_clock    (SRAM_clock),
        .address_reset (address_reset),
        .test          (test),
        .we            (we),
        .d             (d),
        .row           (pointer_row),
        .phase         (pointer_phase),
        .test_write    (test_write),
        .test_data     (test_data),
        .shift_up      (shift_up),
        .shift_down    (shift_down),
        .inhibit       (inhibit),
        .wbl_low       (wbl_low),
        .fail_out      (fail_out)
    );

    // test muxes and gates
    logic       core_we;
    logic [7:0] core_data;
    logic       sense_up, sense_down, hold_low, inhibit_in;

    assign core_we    = test ? test_write : we;
    assign core_data  = test ? {8{test_data}} : d;
    assign sense_up   = test && shift_up;
    assign sense_down = test && shift_down;
    assign hold_low   = test && wbl_low;
    assign inhibit_in = test && inhibit;

    // ------------------------------------------------------------------------
    // requests
    // ------------------------------------------------------------------------

    logic       strobe = 1'b0;
    logic       inhibit_held;

    // inhibit latch, open only while the strobe is low
    always_latch
        if (!strobe) inhibit_held = inhibit_in;

    logic       port_pending    = 1'b0;
    logic       refresh_pending = 1'b0;
    realtime    port_time, refresh_time;
    logic [3:0] port_row;
    logic       port_phase;
    logic       port_we;
    logic [7:0] port_data;
    logic [3:0] refresh_row;
    logic       refresh_phase;

    always @(posedge SRAM_clock) begin
        port_row     = pointer_row;
        port_phase   = pointer_phase;
        port_we      = core_we;
        port_data    = core_data;
        port_time    = $realtime;
        port_pending = 1'b1;
    end

    // A refresh edge that comes while the inhibit is on is dropped, not held.
    task automatic refresh_edge(input logic phase);
        if (inhibit_held !== 1'b0) return;
        refresh_row     = ra;
        refresh_phase   = phase;
        refresh_time    = $realtime;
        refresh_pending = 1'b1;
    endtask

    always @(posedge refresh) refresh_edge(1'b0);
    always @(negedge refresh) refresh_edge(1'b1);

    // ------------------------------------------------------------------------
    // array
    // ------------------------------------------------------------------------

    logic         write_on = 1'b0;
    logic         drive_on = 1'b0;
    logic         read_on  = 1'b0;
    logic [3:0]   cycle_row;
    logic         cycle_phase;
    logic [7:0]   cycle_data;
    wire  [15:0]  wbl;
    wire  [255:0] cell_q;

    // Write bitlines are parked at vdd and pulled to vss while a zero is
    // written in that column or while the self-test holds them low.
    genvar r, c;
    for (c = 0; c < 16; c++) begin : bitlines
        assign wbl[c] = !(hold_low || (drive_on && cycle_phase == (c % 2) && !cycle_data[c / 2]));
    end

    // Only the eight cells behind the mux are read, because the lazy droop
    // of the cell model makes every read cost time in the simulator.
    wire  [31:0]  read_lines  = {31'd0, read_on} << {cycle_row, cycle_phase};
    wire  [31:0]  write_lines = {31'd0, write_on} << {cycle_row, cycle_phase};

    for (r = 0; r < 16; r++) begin : rows
        for (c = 0; c < 16; c++) begin : columns
            gc_cell_model storage (
                .wwl        (write_lines[2 * r + c % 2]),
                .wbl        (wbl[c]),
                .read       (read_lines[2 * r + c % 2]),
                .shift_up   (sense_up),
                .shift_down (sense_down),
                .q          (cell_q[16 * r + c])
            );
        end
    end

    // ------------------------------------------------------------------------
    // cycles, one at a time, oldest request first
    // ------------------------------------------------------------------------

    logic [7:0] sensed;
    logic [7:0] port_register;
    realtime    cycle_start;
    int         port_cycles    = 0;
    int         refresh_cycles = 0;

    task automatic at(input realtime offset);
        #(cycle_start + offset - $realtime);
    endtask

    task automatic sense();
        at(STROBE);
        read_on = 1'b1;
        strobe  = 1'b1;
        #0.1;
        for (int bit_index = 0; bit_index < 8; bit_index++)
            sensed[bit_index] = cell_q[16 * cycle_row + 2 * bit_index + cycle_phase];
        read_on = 1'b0;
    endtask

    task automatic write_pulse(input realtime offset);
        at(offset + DRIVE_START);
        drive_on = 1'b1;
        at(offset + WRITE_START);
        write_on = 1'b1;
        at(offset + WRITE_END);
        write_on = 1'b0;
        at(offset + DRIVE_END);
        drive_on = 1'b0;
    endtask

    always begin
        wait (port_pending || (refresh_pending && !inhibit_held));
        #ARBITRATION;
        cycle_start = $realtime;
        if (port_pending && !(refresh_pending && !inhibit_held && refresh_time < port_time)) begin
            cycle_row    = port_row;
            cycle_phase  = port_phase;
            cycle_data   = port_data;
            port_pending = 1'b0;
            port_cycles++;
            if (port_we) begin
                write_pulse(0.0);
                at(WRITE_CYCLE_END);
            end else begin
                sense();
                at(PORT_LOAD);
                port_register = sensed;
                strobe        = 1'b0;
                at(READ_CYCLE_END);
            end
        end else begin
            cycle_row       = refresh_row;
            cycle_phase     = refresh_phase;
            refresh_pending = 1'b0;
            refresh_cycles++;
            sense();
            cycle_data = sensed;
            at(PORT_LOAD);
            strobe = 1'b0;
            write_pulse(WRITE_BACK);
            at(REFRESH_END);
        end
    end

    // ------------------------------------------------------------------------
    // data pad, driven while we is low
    // ------------------------------------------------------------------------

    assign d = we ? 8'bz : port_register;

endmodule

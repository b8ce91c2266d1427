// ----------------------------------------------------------------------------
// eistor_ctrl.sv    byte pointer and self-test state of Eistor
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module eistor_ctrl (
    input  logic       SRAM_clock,
    input  logic       address_reset,
    input  logic       test,
    input  logic       we,
    input  logic [7:0] d,
    output logic [3:0] row,
    output logic       phase,
    output logic       test_write,
    output logic       test_data,
    output logic       shift_up,
    output logic       shift_down,
    output logic       inhibit,
    output logic       wbl_low,
    output logic       fail_out
);

    // ------------------------------------------------------------------------
    // byte pointer
    // ------------------------------------------------------------------------

    logic [4:0] pointer;
    logic       armed;

    // The falling edge advances the pointer only after a rising edge that
    // came after the last address_reset, so a reset pulse during clock high
    // leaves the next access on byte 0.
    always_ff @(posedge SRAM_clock or posedge address_reset)
        if (address_reset) armed <= 1'b0;
        else               armed <= 1'b1;

    always_ff @(negedge SRAM_clock or posedge address_reset)
        if (address_reset) pointer <= '0;
        else if (armed)    pointer <= pointer + 5'd1;

    assign row   = pointer[4:1];
    assign phase = pointer[0];

    // ------------------------------------------------------------------------
    // self-test outputs
    // ------------------------------------------------------------------------

    // Test low clears every self-test register asynchronously, and the
    // outputs are gated by test as well, so they are low from power-up on
    // even before test has had an edge. The self-test sequence that drives
    // the registers while test is high is not built yet, so they stay low.
    logic [6:0] self_test;

    always_ff @(posedge SRAM_clock or negedge test)
        if (!test) self_test <= '0;

    assign {test_write, test_data, shift_up, shift_down, inhibit, wbl_low, fail_out} = self_test & {7{test}};

endmodule

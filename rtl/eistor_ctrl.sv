// ----------------------------------------------------------------------------
// eistor_ctrl.sv    byte pointer and retention self-test of Eistor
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
    // wait count, loaded on the rising edge
    // ------------------------------------------------------------------------

    // Every register of the self-test is cleared while test is low. Only a
    // rising edge with test high moves the loader, so a test level alone
    // starts nothing.
    logic [1:0]  loaded;
    logic [15:0] wait_count;

    always_ff @(posedge SRAM_clock or negedge test)
        if (!test) begin
            loaded     <= '0;
            wait_count <= '0;
        end else if (we && loaded == 2'd0) begin
            wait_count[15:8] <= d;
            loaded           <= 2'd1;
        end else if (we && loaded == 2'd1) begin
            wait_count[7:0]  <= d;
            loaded           <= 2'd2;
        end

    // ------------------------------------------------------------------------
    // sequence, advanced on the falling edge
    // ------------------------------------------------------------------------

    typedef enum logic [2:0] {
        LOAD, WRITE, HOLD, READ_DOWN, READ_UP, REPORT, DONE
    } step_t;

    step_t       step;
    logic [1:0]  round;
    logic [15:0] timer;
    logic [15:0] fail_map;
    logic [15:0] fail_next;
    logic        inverse;
    logic        hold_low;
    logic        expected;
    logic        misread;
    logic        test_write_q;
    logic        shift_up_q;
    logic        shift_down_q;
    logic        inhibit_q;
    logic        wbl_low_q;
    logic        fail_out_q;

    // rounds: checkerboard at vss, at vdd, then the inverse at vss, at vdd
    assign inverse  = round[1];
    assign hold_low = !round[0];

    // bytes 00, FF, FF, 00 repeating
    assign expected = pointer[1] ^ pointer[0] ^ inverse;
    assign misread  = d != {8{expected}};

    assign fail_next = fail_map | ({15'd0, misread} << pointer[4:1]);

    // Outputs change on the falling edge, so they are steady across the next
    // rising edge. The bitline hold starts at the falling edge of the first
    // wait clock rather than of the last write, because that write's cycle can
    // run up to 15 ns past its falling edge.
    always_ff @(negedge SRAM_clock or negedge test)
        if (!test) begin
            step         <= LOAD;
            round        <= '0;
            timer        <= '0;
            fail_map     <= '0;
            test_write_q <= 1'b0;
            shift_up_q   <= 1'b0;
            shift_down_q <= 1'b0;
            inhibit_q    <= 1'b0;
            wbl_low_q    <= 1'b0;
            fail_out_q   <= 1'b0;
        end else begin
            case (step)
                LOAD:
                    if (loaded == 2'd2) begin
                        step         <= WRITE;
                        timer        <= 16'd31;
                        test_write_q <= 1'b1;
                        inhibit_q    <= 1'b1;
                    end

                // A count of zero waits 65,536 clocks.
                WRITE:
                    if (timer == 16'd0) begin
                        step         <= HOLD;
                        timer        <= wait_count - 16'd1;
                        test_write_q <= 1'b0;
                    end else
                        timer <= timer - 16'd1;

                HOLD: begin
                    wbl_low_q <= hold_low && timer != 16'd0;
                    if (timer == 16'd0) begin
                        step         <= READ_DOWN;
                        timer        <= 16'd31;
                        shift_down_q <= 1'b1;
                    end else
                        timer <= timer - 16'd1;
                end

                READ_DOWN: begin
                    fail_map <= fail_next;
                    if (timer == 16'd0) begin
                        step         <= READ_UP;
                        timer        <= 16'd31;
                        shift_down_q <= 1'b0;
                        shift_up_q   <= 1'b1;
                    end else
                        timer <= timer - 16'd1;
                end

                READ_UP: begin
                    fail_map <= fail_next;
                    if (timer == 16'd0) begin
                        round      <= round + 2'd1;
                        shift_up_q <= 1'b0;
                        if (round == 2'd3) begin
                            step       <= REPORT;
                            timer      <= 16'd15;
                            inhibit_q  <= 1'b0;
                            fail_out_q <= fail_next[15];
                            fail_map   <= {fail_next[14:0], 1'b0};
                        end else begin
                            step         <= WRITE;
                            timer        <= 16'd31;
                            test_write_q <= 1'b1;
                        end
                    end else
                        timer <= timer - 16'd1;
                end

                REPORT:
                    if (timer == 16'd0) begin
                        step       <= DONE;
                        fail_out_q <= 1'b0;
                    end else begin
                        timer      <= timer - 16'd1;
                        fail_out_q <= fail_map[15];
                        fail_map   <= {fail_map[14:0], 1'b0};
                    end

                default: ;
            endcase
        end

    // ------------------------------------------------------------------------
    // outputs, gated by test
    // ------------------------------------------------------------------------

    // The write data follows the pointer, which moves on the same falling
    // edge, so it is decoded rather than registered.
    assign test_write = test && test_write_q;
    assign test_data  = test && test_write_q && expected;
    assign shift_up   = test && shift_up_q;
    assign shift_down = test && shift_down_q;
    assign inhibit    = test && inhibit_q;
    assign wbl_low    = test && wbl_low_q;
    assign fail_out   = test && fail_out_q;

endmodule

//------------------------------------------------------------------------------
// baulk_ctrl.sv  request staging and checkerboard self-test
//------------------------------------------------------------------------------
`timescale 1ns / 1ps

module baulk_ctrl (
    input  logic        clk,
    input  logic        reset,

    // user port
    input  logic        re,
    input  logic        we,
    input  logic [3:0]  ra,
    input  logic [3:0]  wa,
    input  logic [15:0] din,

    // self-test
    input  logic        start,
    output logic        done,
    output logic        pass,

    // macro pins
    output logic        macro_re,
    output logic        macro_we,
    output logic [3:0]  macro_ra,
    output logic [3:0]  macro_wa,
    output logic [15:0] macro_din,
    input  logic [15:0] macro_dout
);

    typedef enum logic [1:0] {
        WRITE     = 2'd0,
        INVERT    = 2'd1,
        READ_BACK = 2'd2,
        DRAIN     = 2'd3
    } phase_t;

    localparam logic [3:0] LAST_WORD  = 4'd15;
    localparam logic [3:0] LAST_DRAIN = 4'd1;

    // checkerboard word, 0xAAAA for odd words and 0x5555 for even ones
    function automatic logic [15:0] checkerboard(input logic odd_word);
        checkerboard = {8{odd_word, ~odd_word}};
    endfunction

    //--------------------------------------------------------------------------
    // Sequencer
    //--------------------------------------------------------------------------
    logic       testing;
    phase_t     phase;
    logic [3:0] word;
    logic       odd;

    assign odd = word[0];

    always_ff @(posedge clk) begin
        if (reset) begin
            testing <= 1'b0;
            phase   <= WRITE;
            word    <= '0;
        end else if (!testing) begin
            testing <= start;
            phase   <= WRITE;
            word    <= '0;
        end else if (phase == DRAIN) begin
            word <= word + 4'd1;
            if (word == LAST_DRAIN)
                testing <= 1'b0;
        end else if (word == LAST_WORD) begin
            phase <= phase_t'(phase + 2'd1);
            word  <= '0;
        end else begin
            word <= word + 4'd1;
        end
    end

    // test request
    // A checked read expects 0xAAAA where expect_odd is set, 0x5555 otherwise.
    logic        test_re, test_we, test_expect_odd;
    logic [3:0]  test_ra, test_wa;
    logic [15:0] test_din;

    always_comb begin
        test_re         = 1'b1;
        test_we         = 1'b1;
        test_wa         = word;
        test_ra         = word;
        test_din        = ~checkerboard(odd);
        test_expect_odd = ~odd;
        case (phase)
            WRITE: begin
                test_re  = word != 4'd0;
                test_ra  = word - 4'd1;
                test_din = checkerboard(odd);
            end
            INVERT: begin
                // Word 0 is already inverted when the last word reads it.
                test_ra         = word + 4'd1;
                test_expect_odd = test_ra == 4'd0 ? odd : ~odd;
            end
            READ_BACK: begin
                test_wa = word + 4'd8;
            end
            default: begin
                test_re = 1'b0;
                test_we = 1'b0;
            end
        endcase
    end

    //--------------------------------------------------------------------------
    // Capture on the rising edge
    //--------------------------------------------------------------------------
    logic        request_re, request_we, request_check, request_expect_odd;
    logic [3:0]  request_ra, request_wa;
    logic [15:0] request_din;

    always_ff @(posedge clk) begin
        if (reset) begin
            request_re         <= 1'b0;
            request_we         <= 1'b0;
            request_ra         <= '0;
            request_wa         <= '0;
            request_din        <= '0;
            request_check      <= 1'b0;
            request_expect_odd <= 1'b0;
        end else if (testing) begin
            request_re         <= test_re;
            request_we         <= test_we;
            request_ra         <= test_ra;
            request_wa         <= test_wa;
            request_din        <= test_din;
            request_check      <= test_re;
            request_expect_odd <= test_expect_odd;
        end else begin
            request_re         <= re;
            request_we         <= we;
            request_ra         <= ra;
            request_wa         <= wa;
            request_din        <= din;
            request_check      <= 1'b0;
            request_expect_odd <= 1'b0;
        end
    end

    //--------------------------------------------------------------------------
    // Launch and compare on the falling edge
    //--------------------------------------------------------------------------
    // The macro holds DOUT through the next precharge, so the read launched at
    // one falling edge is compared at the next one.
    logic launch_check, launch_expect_odd, error;

    always_ff @(negedge clk) begin
        if (reset) begin
            macro_re          <= 1'b0;
            macro_we          <= 1'b0;
            macro_ra          <= '0;
            macro_wa          <= '0;
            macro_din         <= '0;
            launch_check      <= 1'b0;
            launch_expect_odd <= 1'b0;
            error             <= 1'b0;
        end else begin
            macro_re          <= request_re;
            macro_we          <= request_we;
            macro_ra          <= request_ra;
            macro_wa          <= request_wa;
            macro_din         <= request_din;
            launch_check      <= request_check;
            launch_expect_odd <= request_expect_odd;
            error             <= launch_check && macro_dout != checkerboard(launch_expect_odd);
        end
    end

    //--------------------------------------------------------------------------
    // Verdict
    //--------------------------------------------------------------------------
    // Two drain cycles let the last read pass the launch and compare stages.
    logic mismatch;

    always_ff @(posedge clk) begin
        if (reset || (start && !testing)) begin
            done     <= 1'b0;
            pass     <= 1'b0;
            mismatch <= 1'b0;
        end else if (testing) begin
            mismatch <= mismatch || error;
            if (phase == DRAIN && word == LAST_DRAIN) begin
                done <= 1'b1;
                pass <= !(mismatch || error);
            end
        end
    end

endmodule

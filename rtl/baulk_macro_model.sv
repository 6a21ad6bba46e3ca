//------------------------------------------------------------------------------
// baulk_macro_model.sv  behavioural BAULK macro with planted defects
//------------------------------------------------------------------------------
`timescale 1ns / 1ps

module baulk_macro_model #(
    parameter int  STUCK_WORD  = -1,
    parameter int  STUCK_BIT   = 0,
    parameter bit  STUCK_LEVEL = 1'b0,
    parameter bit  ALIAS_A3    = 1'b0,
    parameter real ACCESS_NS   = 4.0
) (
    input  logic        CLK,
    input  logic        RE,
    input  logic        WE,
    input  logic [3:0]  RA,
    input  logic [3:0]  WA,
    input  logic [15:0] DIN,
    output logic [15:0] DOUT
);

    logic [15:0] array [16];

    function automatic logic [3:0] row(input logic [3:0] address);
        row = ALIAS_A3 ? {1'b0, address[2:0]} : address;
    endfunction

    function automatic logic [15:0] cells(input logic [3:0] word);
        cells = array[word];
        if (word == STUCK_WORD)
            cells[STUCK_BIT] = STUCK_LEVEL;
    endfunction

    // A read of the word written in the same cycle returns X.
    always @(posedge CLK) begin
        if (RE)
            DOUT <= #(ACCESS_NS) (WE && RA == WA) ? 'x : cells(row(RA));
        if (WE)
            array[row(WA)] <= DIN;
    end

endmodule

// Thermometer-to-binary encoder
`timescale 1ns / 1ps

module encoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [62:0] therm,
    output logic [5:0]  code
);

    logic [63:0] taps;
    logic [5:0]  decoded;

    assign taps = {1'b0, therm};

    // Walk the mux tree from the middle detector
    assign decoded[5] = taps[31];
    assign decoded[4] = taps[{decoded[5], 5'b01111}];
    assign decoded[3] = taps[{decoded[5:4], 4'b0111}];
    assign decoded[2] = taps[{decoded[5:3], 3'b011}];
    assign decoded[1] = taps[{decoded[5:2], 2'b01}];
    assign decoded[0] = taps[{decoded[5:1], 1'b0}];

    // Register on the sampling edge
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            code <= 6'd0;
        else
            code <= decoded;
    end

endmodule

// Encoder pins for d_cosim
`timescale 1ns / 1ps

// Split the thermometer bus into 21-bit ports, because ngspice's Icarus
// bridge passes only the low 32 bits of a wider port.
module encoder_cosim (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [20:0] therm_high,
    input  logic [20:0] therm_middle,
    input  logic [20:0] therm_low,
    output logic [5:0]  code
);

    encoder core (
        .clk   (clk),
        .rst_n (rst_n),
        .therm ({therm_high, therm_middle, therm_low}),
        .code  (code)
    );

endmodule

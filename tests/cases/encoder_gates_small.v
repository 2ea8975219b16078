/* Written for the encoder_spice tests: two cells and an alias, in the form Yosys writes */

module encoder(clk, rst_n, therm, code);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input [62:0] therm;
  wire [62:0] therm;
  output [5:0] code;
  wire [5:0] code;
  wire _000_;
  wire [5:0] decoded;
  sky130_fd_sc_hd__inv_1 _001_ (
    .A(decoded[5]),
    .Y(_000_)
  );
  sky130_fd_sc_hd__dfrtn_1 _002_ (
    .CLK_N(clk),
    .D(_000_),
    .Q(code[0]),
    .RESET_B(rst_n)
  );
  assign decoded[5] = therm[31];
endmodule

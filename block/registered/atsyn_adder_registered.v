// The registered variant of the routed test block: block/atsyn_adder.v between atsyn_dfsstc_1
// registers on its operands and carry in and on its sum and carry out.

module atsyn_adder_registered #(
  parameter WIDTH = 32
) (
  input              clk,
  input  [WIDTH-1:0] a,
  input  [WIDTH-1:0] b,
  input              ci,
  output [WIDTH-1:0] s,
  output             co
);

  wire [WIDTH-1:0] a_q, b_q, sum;
  wire             ci_q, carry;

  atsyn_dfsstc_1 ci_reg (.D(ci), .CLK(clk), .Q(ci_q), .QN());
  atsyn_dfsstc_1 co_reg (.D(carry), .CLK(clk), .Q(co), .QN());

  genvar i;
  generate
    for (i = 0; i < WIDTH; i = i + 1) begin : slice
      atsyn_dfsstc_1 a_reg (.D(a[i]), .CLK(clk), .Q(a_q[i]), .QN());
      atsyn_dfsstc_1 b_reg (.D(b[i]), .CLK(clk), .Q(b_q[i]), .QN());
      atsyn_dfsstc_1 s_reg (.D(sum[i]), .CLK(clk), .Q(s[i]), .QN());
    end
  endgenerate

  atsyn_adder #(.WIDTH(WIDTH)) adder (.a(a_q), .b(b_q), .ci(ci_q), .s(sum), .co(carry));

endmodule

// The registered variant of the routed test block: a ripple-carry adder made only of the library's row cells.
// atsyn_dfsstc_1 registers the operands and carry in at the inputs and the sum and carry out
// at the outputs. Even bits are one full adder cell; odd bits take their sum from two XOR2
// cells and their carry from one MAJ3 cell.

module atsyn_adder #(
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
  wire             ci_q;
  wire [WIDTH:0]   carry;

  // input registers
  atsyn_dfsstc_1 ci_reg (.D(ci), .CLK(clk), .Q(ci_q), .QN());

  assign carry[0] = ci_q;

  genvar i;
  generate
    for (i = 0; i < WIDTH; i = i + 1) begin : slice
      atsyn_dfsstc_1 a_reg (.D(a[i]), .CLK(clk), .Q(a_q[i]), .QN());
      atsyn_dfsstc_1 b_reg (.D(b[i]), .CLK(clk), .Q(b_q[i]), .QN());

      if (i % 2 == 0) begin : full
        atsyn_fa_1 stage (.A(a_q[i]), .B(b_q[i]), .CI(carry[i]), .S(sum[i]), .CO(carry[i+1]));
      end else begin : split
        atsyn_adder_bit stage (
          .a (a_q[i]),
          .b (b_q[i]),
          .ci(carry[i]),
          .s (sum[i]),
          .co(carry[i+1])
        );
      end

      // output registers
      atsyn_dfsstc_1 s_reg (.D(sum[i]), .CLK(clk), .Q(s[i]), .QN());
    end
  endgenerate

  atsyn_dfsstc_1 co_reg (.D(carry[WIDTH]), .CLK(clk), .Q(co), .QN());

endmodule

module atsyn_adder_bit (
  input  a,
  input  b,
  input  ci,
  output s,
  output co
);

  wire half;

  atsyn_xor2_1 propagate (.A(a), .B(b), .Y(half));
  atsyn_xor2_1 sum (.A(half), .B(ci), .Y(s));
  atsyn_maj3_1 carry (.A(a), .B(b), .C(ci), .Y(co));

endmodule

// Ripple-carry adder made only of the library's row cells, our routed test block.
// Even bits are one full adder cell; odd bits take their sum from two XOR2 cells and
// their carry from one MAJ3 cell. We have no registers until the SSTC flip-flop has a
// Liberty file, so the SDC times the paths from the input pins to the output pins.

module atsyn_adder #(
  parameter WIDTH = 32
) (
  input  [WIDTH-1:0] a,
  input  [WIDTH-1:0] b,
  input              ci,
  output [WIDTH-1:0] s,
  output             co
);

  wire [WIDTH:0] carry;

  assign carry[0] = ci;
  assign co = carry[WIDTH];

  genvar i;
  generate
    for (i = 0; i < WIDTH; i = i + 1) begin : slice
      if (i % 2 == 0) begin : full
        atsyn_fa_1 stage (.A(a[i]), .B(b[i]), .CI(carry[i]), .S(s[i]), .CO(carry[i+1]));
      end else begin : split
        atsyn_adder_bit stage (
          .a (a[i]),
          .b (b[i]),
          .ci(carry[i]),
          .s (s[i]),
          .co(carry[i+1])
        );
      end
    end
  endgenerate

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

module adders (clk, rst_n, a, b, ci, sel, s, co, x, m, mco, v, vco);
  input clk;
  input rst_n;
  input [7:0] a;
  input [7:0] b;
  input ci;
  input sel;
  output [7:0] s;
  output co;
  output x;
  output [7:0] m;
  output mco;
  output [7:0] v;
  output vco;

  wire [7:0] a_q;
  wire [7:0] b_q;
  wire ci_q;
  wire sel_q;
  wire [7:0] sum;
  wire [8:0] carry;
  wire [7:0] mirror;
  wire [8:0] mirror_carry;
  wire [7:0] inverted;
  wire [8:0] inverted_carry;
  wire [7:0] inverted_carry_n;
  wire pick;

  // input registers
  genvar index;
  generate
    for (index = 0; index < 8; index = index + 1) begin : in_reg
      sg13g2_dfrbpq_1 a_reg (.D(a[index]), .CLK(clk), .RESET_B(rst_n), .Q(a_q[index]));
      sg13g2_dfrbpq_1 b_reg (.D(b[index]), .CLK(clk), .RESET_B(rst_n), .Q(b_q[index]));
    end
  endgenerate
  sg13g2_dfrbpq_1 ci_reg (.D(ci), .CLK(clk), .RESET_B(rst_n), .Q(ci_q));
  sg13g2_dfrbpq_1 sel_reg (.D(sel), .CLK(clk), .RESET_B(rst_n), .Q(sel_q));

  // 8-bit ripple-carry adder
  assign carry[0] = ci_q;
  generate
    for (index = 0; index < 8; index = index + 1) begin : ripple
      etal_fa_1 fa (.A(a_q[index]), .B(b_q[index]), .CI(carry[index]), .S(sum[index]), .CO(carry[index + 1]));
    end
  endgenerate

  // the same sum from an 8-bit ripple chain of mirror adders
  assign mirror_carry[0] = ci_q;
  generate
    for (index = 0; index < 8; index = index + 1) begin : mirror_ripple
      etal_fam_1 fam (.A(a_q[index]), .B(b_q[index]), .CI(mirror_carry[index]), .S(mirror[index]),
                      .CO(mirror_carry[index + 1]));
    end
  endgenerate

  // and from an 8-bit chain of etal_fai_1, each taking its carry inverted by a kit inverter
  assign inverted_carry[0] = ci_q;
  generate
    for (index = 0; index < 8; index = index + 1) begin : inverted_ripple
      sg13g2_inv_1 carry_inv (.A(inverted_carry[index]), .Y(inverted_carry_n[index]));
      etal_fai_1 fai (.A(a_q[index]), .B(b_q[index]), .CI_N(inverted_carry_n[index]), .S(inverted[index]),
                      .CO(inverted_carry[index + 1]));
    end
  endgenerate

  // select between the top sum bit and the carry out
  etal_mux2_1 select (.A0(sum[7]), .A1(carry[8]), .S(sel_q), .X(pick));

  // output registers
  generate
    for (index = 0; index < 8; index = index + 1) begin : out_reg
      sg13g2_dfrbpq_1 s_reg (.D(sum[index]), .CLK(clk), .RESET_B(rst_n), .Q(s[index]));
    end
  endgenerate
  generate
    for (index = 0; index < 8; index = index + 1) begin : mirror_reg
      sg13g2_dfrbpq_1 m_reg (.D(mirror[index]), .CLK(clk), .RESET_B(rst_n), .Q(m[index]));
    end
  endgenerate
  sg13g2_dfrbpq_1 co_reg (.D(carry[8]), .CLK(clk), .RESET_B(rst_n), .Q(co));
  sg13g2_dfrbpq_1 mco_reg (.D(mirror_carry[8]), .CLK(clk), .RESET_B(rst_n), .Q(mco));
  generate
    for (index = 0; index < 8; index = index + 1) begin : inverted_reg
      sg13g2_dfrbpq_1 v_reg (.D(inverted[index]), .CLK(clk), .RESET_B(rst_n), .Q(v[index]));
    end
  endgenerate
  sg13g2_dfrbpq_1 vco_reg (.D(inverted_carry[8]), .CLK(clk), .RESET_B(rst_n), .Q(vco));
  sg13g2_dfrbpq_1 x_reg (.D(pick), .CLK(clk), .RESET_B(rst_n), .Q(x));
endmodule

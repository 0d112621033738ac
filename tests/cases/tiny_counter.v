/* Hand-made two-cell netlist in the form that Yosys writes */

module tiny_counter(CLK, RSTN, Q, QN);
  input CLK;
  wire CLK;
  input RSTN;
  wire RSTN;
  output [1:0] Q;
  wire [1:0] Q;
  output [1:0] QN;
  wire [1:0] QN;
  wire \next[0] ;
  sg13g2_inv_1 _0_ (
    .A(Q[0]),
    .Y(\next[0] )
  );
  sg13g2_dfrbpq_1 _1_ (
    .CLK(CLK),
    .D(\next[0] ),
    .Q(Q[0]),
    .RESET_B(RSTN)
  );
  sg13g2_dfrbp_1 _2_ (
    .CLK(CLK),
    .D(Q[0]),
    .Q(Q[1]),
    .Q_N(),
    .RESET_B(RSTN)
  );
  sg13g2_inv_1 _3_ (
    .A(Q[1]),
    .Y(QN[1])
  );
  sg13g2_tiehi _4_ (
    .L_HI(QN[0])
  );
endmodule

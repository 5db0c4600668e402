/* small gate netlist with every ctrl port */

module ctrl(clk, test, en, code_in, dec, sw, pd, bleed, boost, ready, latch_en);
  input clk;
  input test;
  input en;
  input [7:0] code_in;
  input dec;
  output [7:0] sw;
  output pd;
  output bleed;
  output boost;
  output ready;
  output latch_en;
  wire gclk;
  wire \state[0] ;
  sg13g2_lgcp_1 \input_gate.kit_gate  (
    .GATE(en),
    .CLK(clk),
    .GCLK(gclk)
  );
  sg13g2_dfrbp_1 _10_ (
    .RESET_B(en),
    .D(dec),
    .CLK(gclk),
    .Q(\state[0] )
  );
  sg13g2_mux2_1 _11_ (
    .S(test),
    .A1(code_in[7]),
    .A0(\state[0] ),
    .X(ready)
  );
  sg13g2_inv_1 _12_ (.Y(latch_en), .A(test));
  sg13g2_tiehi _13_ (.L_HI(pd));
  sg13g2_tielo _14_ (.L_LO(bleed));
  sg13g2_tielo _15_ (.L_LO(boost));
  sg13g2_buf_1 _20_ (.X(sw[0]), .A(code_in[0]));
  sg13g2_buf_1 _21_ (.X(sw[1]), .A(code_in[1]));
  sg13g2_buf_1 _22_ (.X(sw[2]), .A(code_in[2]));
  sg13g2_buf_1 _23_ (.X(sw[3]), .A(code_in[3]));
  sg13g2_buf_1 _24_ (.X(sw[4]), .A(code_in[4]));
  sg13g2_buf_1 _25_ (.X(sw[5]), .A(code_in[5]));
  sg13g2_buf_1 _26_ (.X(sw[6]), .A(code_in[6]));
  sg13g2_buf_1 _27_ (.X(sw[7]), .A(\state[0] ));
endmodule

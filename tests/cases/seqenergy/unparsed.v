// tiny.v with a statement the reader does not take (a reg): an error naming its line.
module tiny (a,
    b,
    y,
    z);
 input a;
 input b;
 output [1:0] y;
 output z;

 wire _0_;
 wire one;
 reg hold;
 wire \st[0] ;

 sg13g2_nand2_1 _1_ (.A(a),
    .B(b),
    .Y(_0_));
 sg13g2_inv_1 _2_ (.A(_0_),
    .Y(y[0]));
 sg13g2_tiehi \st[0]$_tie  (.L_HI(one));
 sg13g2_nand2_1 _3_ (.A(one),
    .B(y[0]),
    .Y(\st[0] ));
 sg13g2_inv_1 _4_ (.A(\st[0] ),
    .Y(y[1]));
 sg13g2_fill_1 FILLER_0_0 ();
 assign z = y[1];
endmodule

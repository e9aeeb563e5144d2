// A small netlist in the routed flow's form (ports, wires, escaped names, named connections, a
// tie cell, a fill cell with no connection, an assign) for the readers of lirsam.seqenergy.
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

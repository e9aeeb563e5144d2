// seq_cosim: the sequencer as ngspice's d_cosim sees it (Icarus through ivlng).
//
// d_cosim maps its pins to the top module's ports by position, in the order the ports are
// declared, each port big-endian (pin 0 is the most significant bit of the first port).
// Verilator's vlnggen may reorder ports, so the pins are gathered into as few vectors as
// ivlng allows: one input vector, and two output vectors, since ivlng carries at most 32 bits
// a port (each port's value is one 32-bit VPI word; a 40-bit port hangs the transient):
//
//   d_cosim inputs  [0..9]   = din[9:0]   = {rep_col[3], rep_col[2], rep_col[1], rep_col[0],
//                                            rep_en, lvl[1], lvl[0], cs, rst_n, clk}
//   d_cosim outputs [0..15]  = dsh[15:0]  = {sh[16], ..., sh[1]}
//   d_cosim outputs [16..39] = dout[23:0] = {kill[16], ..., kill[0],
//                                            rdy, arm, pch_en, dcl_n[3], dcl_n[2], dcl_n[1], bs_n}
//
// The time unit sets ivlng's tick: 1 ps keeps SPICE's input edge times exact enough.

`timescale 1ps / 1ps

module seq_cosim (
    input  wire [ 9:0] din,
    output wire [15:0] dsh,
    output wire [23:0] dout
);

  seq u_seq (
      .clk    (din[0]),
      .rst_n  (din[1]),
      .cs     (din[2]),
      .lvl    (din[4:3]),
      .rep_en (din[5]),
      .rep_col(din[9:6]),
      .bs_n   (dout[0]),
      .dcl_n  (dout[3:1]),
      .pch_en (dout[4]),
      .arm    (dout[5]),
      .rdy    (dout[6]),
      .kill   (dout[23:7]),
      .sh     (dsh)
  );

endmodule

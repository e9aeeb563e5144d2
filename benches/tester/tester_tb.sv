// tester_tb: the tester's pin driver around the macro's model (model/lirsam.sv), for Icarus.
//
// It plays a tester program (lirsam.tester writes it) on the macro's pins, one operation a line,
// from the file given by +prog=FILE:
//
//   T name                         a test of the program starts (its checks are counted apart)
//   C rst_n cs ce we lvl a d q r rep_en rep_col
//                                  one clock cycle: the inputs (a, d, rep_col in hex) change at
//                                  CLK's fall, CLK rises 2 ns later; just before the next rise
//                                  (1.95 ns after CLK's fall) Q is compared with q (hex) and RDY
//                                  with r; '-' for no compare. REP_EN and REP_COL are static pins:
//                                  the program holds them through a test
//   W ns                           CLK held low this long (a standby wait; inputs held)
//
// The clock is the tester's: 250 MHz, 50% duty, and stopped during a wait, as in the function
// bench's wake run. Any X or Z on a compared output fails its compare. Prints one line a failed
// compare ("FAIL ..."), one line a test ("TEST name checks = N fails = M qbits = H other = K":
// qbits, hex, the Q bits that failed a compare at least once in the test; other, the failed
// compares of RDY), and at the end "tester: checks = N fails = M". The model reads +params, +vret
// and +die itself.
// Supplies: +vdd=V (default 1.08, the production trim's), VDDA = VDD.

`timescale 1ns / 1ps

module tester_tb;

  localparam real TCK = 4.0;  // ns: 250 MHz
  localparam real TCHECK = 1.95;  // ns after CLK's fall: just before the next rise
  localparam int unsigned MAXMSG = 20;  // failed compares printed per run

  real vdd = 1.08;
  logic clk = 1'b0, rst_n = 1'b0, cs = 1'b0, ce = 1'b0, we = 1'b0;
  logic [1:0] lvl = 2'd0;
  logic [3:0] a = 4'd0;
  logic [15:0] d = 16'd0;
  logic rep_en = 1'b0;
  logic [3:0] rep_col = 4'd0;
  wire [15:0] q;
  wire rdy;

  lirsam dut (
      .VDD  (vdd),
      .VDDA (vdd),
      .CLK  (clk),
      .RST_N(rst_n),
      .CS   (cs),
      .LVL  (lvl),
      .CE   (ce),
      .WE   (we),
      .A    (a),
      .D    (d),
      .REP_EN(rep_en),
      .REP_COL(rep_col),
      .Q    (q),
      .RDY  (rdy)
  );

  int unsigned checks = 0, fails = 0, t_checks = 0, t_fails = 0, t_other = 0, line_no = 0;
  logic [15:0] t_qbits = 16'h0000;
  string test_name = "";

  task automatic compare(input int unsigned ln, input string qs, input string rs);
    logic [15:0] qe;
    logic re;
    if (qs != "-") begin
      void'($sscanf(qs, "%h", qe));
      checks++;
      t_checks++;
      if (q !== qe) begin
        fails++;
        t_fails++;
        for (int b = 0; b < 16; b++) if (q[b] !== qe[b]) t_qbits[b] = 1'b1;
        if (fails <= MAXMSG)
        $display("FAIL %s line %0d at %.2f ns: Q = %h, expected %h", test_name, ln, $realtime, q, qe);
      end
    end
    if (rs != "-") begin
      re = (rs == "1");
      checks++;
      t_checks++;
      if (rdy !== re) begin
        fails++;
        t_fails++;
        t_other++;
        if (fails <= MAXMSG)
        $display("FAIL %s line %0d at %.2f ns: RDY = %b, expected %b", test_name, ln, $realtime, rdy, re);
      end
    end
  endtask

  task automatic end_test();
    if (test_name != "")
      $display("TEST %s checks = %0d fails = %0d qbits = %h other = %0d", test_name, t_checks, t_fails,
               t_qbits, t_other);
    t_checks = 0;
    t_fails = 0;
    t_other = 0;
    t_qbits = 16'h0000;
  endtask

  // The compare of a cycle is made at the next op, 1.95 ns after CLK's fall (just before the
  // next rise): the inputs change at the fall, and neither Q nor RDY moves with them.
  string prog, op, s_q, s_r, p_q = "-", p_r = "-";
  int fd, n;
  int unsigned v_rst, v_cs, v_ce, v_we, v_lvl, v_a, v_d, v_ren, v_rcol, p_line = 0;
  real wait_ns;

  task automatic flush();  // at CLK's fall: the pending compare, then back to the fall's time + 2 ns
    #(TCHECK);
    compare(p_line, p_q, p_r);
    p_q = "-";
    p_r = "-";
    #(TCK / 2 - TCHECK);
  endtask

  initial begin
    if (!$value$plusargs("prog=%s", prog)) $fatal(1, "tester_tb: no +prog=FILE given");
    if ($value$plusargs("vdd=%f", vdd)) ;
    fd = $fopen(prog, "r");
    if (fd == 0) $fatal(1, "tester_tb: cannot open the program %s", prog);
    #(TCK / 2);
    while (!$feof(fd)) begin
      n = $fscanf(fd, "%s", op);
      if (n != 1) break;
      line_no++;
      if (op == "T") begin
        flush();  // the last cycle's compare first (CLK held low 2 ns longer)
        end_test();
        n = $fscanf(fd, "%s\n", test_name);
        if (n != 1) $fatal(1, "tester_tb: %s line %0d: a test without a name", prog, line_no);
      end else if (op == "C") begin
        n = $fscanf(fd, "%d %d %d %d %d %h %h %s %s %d %h\n", v_rst, v_cs, v_ce, v_we, v_lvl, v_a, v_d,
                    s_q, s_r, v_ren, v_rcol);
        if (n != 11) $fatal(1, "tester_tb: %s line %0d: a cycle needs 11 fields", prog, line_no);
        // at CLK's fall (CLK is low here): the inputs change
        rst_n = v_rst[0];
        cs = v_cs[0];
        ce = v_ce[0];
        we = v_we[0];
        lvl = v_lvl[1:0];
        a = v_a[3:0];
        d = v_d[15:0];
        rep_en = v_ren[0];
        rep_col = v_rcol[3:0];
        #(TCHECK) compare(p_line, p_q, p_r);  // the cycle before, just before this rise
        #(TCK / 2 - TCHECK) clk = 1'b1;
        #(TCK / 2) clk = 1'b0;
        p_line = line_no;
        p_q = s_q;
        p_r = s_r;
      end else if (op == "W") begin
        n = $fscanf(fd, "%f\n", wait_ns);
        if (n != 1) $fatal(1, "tester_tb: %s line %0d: a wait needs its length in ns", prog, line_no);
        flush();
        #(wait_ns);
      end else $fatal(1, "tester_tb: %s line %0d: unknown operation %s", prog, line_no, op);
    end
    flush();
    end_test();
    $display("tester: checks = %0d fails = %0d", checks, fails);
    $finish(0);
  end

endmodule

// seq_model_tb: the sequencer's bench around the macro's model (model/lirsam.sv, which instantiates
// rtl/seq.sv): the sequencer judged by what the macro does on its pins.
//
// Driven through reset, standby at each level 0..3 with the tester's wait, wake, and the refused
// requests of the access rule (architecture, "Macro ports"): CS low, a request in the wake cycle,
// a request at the first edge after reset. Q and RDY are compared just before every rising edge
// with a reference written here from the architecture's tables, not from the RTL:
//   RDY after edge k = CS(k), once the sequencer has left reset (the third edge with RST_N high);
//   a request at edge k is carried out iff CE(k) = CS(k) = CS(k-1) = 1 and ARM, i.e. the edge
//   before was itself a selected edge out of reset; a read sets Q, nothing else moves it;
//   a cell is lost in a standby at level L if its retention voltage (the +vret file) lies above
//   the level's VM (vm_lL_v of the +params table) once VM has settled; L0 keeps VM at VDDA.
// A read of a lost cell must not give the written bit (the model reads it X or wrong); every
// other Q bit must be the reference's, and RDY too: any X or Z fails, from the first instant of
// reset on (the reset test). Prints "seq_model_tb: failures = N" after any failure messages.
// Last, the repair pins: REP_EN low through all of the above (the spare cut off); then, set under
// reset, REP_EN high with REP_COL 5: bit j of a word in column j for j < 5 and in column j + 1
// for j >= 5 (the spare, column 16, holds bit 15; column 5 cut off), so a standby loses the cells
// of the columns that now hold the bits (the reference maps each bit to its column by that rule,
// and the spare's cells, which a 256-line +vret file leaves out, have the table's vret_v).
// Inputs: +params=FILE (the model's table), +vret=FILE (256 lines "row col volts").

`timescale 1ns / 1ps

module seq_model_tb;

  localparam real TCK = 4.0;  // ns: 250 MHz
  localparam real TCHECK = 1.95;  // ns after CLK's fall: just before the next rise
  localparam real TWAIT = 20.0e6;  // ns: the standby wait (20 ms; the tester's, lirsam.tester)
  localparam int unsigned MAXMSG = 40;

  real vdd = 1.08;
  logic clk = 1'b0, rst_n, cs = 1'b1, ce = 1'b0, we = 1'b0;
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

  int unsigned failures = 0;
  string phase = "power-up reset";

  task automatic fail(input string what);
    failures++;
    if (failures <= MAXMSG) $display("FAIL seq_model_tb %.2f ns [%s]: %s", $realtime, phase, what);
  endtask

  // ---------------------------------------------------------------- the die: levels and cells
  real vm_lvl[1:3], vret_v = -1.0;
  real vret[0:15][0:15];
  string fname, pname, line;
  int fd, n, r, c;
  real v;

  task automatic read_tables();
    for (int k = 1; k <= 3; k++) vm_lvl[k] = -1.0;
    if (!$value$plusargs("params=%s", fname)) $fatal(1, "seq_model_tb: no +params=FILE");
    fd = $fopen(fname, "r");
    if (fd == 0) $fatal(1, "seq_model_tb: cannot open %s", fname);
    while ($fgets(line, fd) > 0) begin
      n = $sscanf(line, "%s %f", pname, v);
      if (n != 2 || pname.substr(0, 0) == "#") continue;  // a comment or a blank line
      if (pname == "vm_l1_v") vm_lvl[1] = v;
      else if (pname == "vm_l2_v") vm_lvl[2] = v;
      else if (pname == "vm_l3_v") vm_lvl[3] = v;
      else if (pname == "vret_v") vret_v = v;
    end
    $fclose(fd);
    for (int k = 1; k <= 3; k++)
      if (vm_lvl[k] < 0.0) $fatal(1, "seq_model_tb: %s has no vm_l%0d_v", fname, k);
    if (vret_v < 0.0) $fatal(1, "seq_model_tb: %s has no vret_v", fname);
    for (int i = 0; i < 16; i++) for (int j = 0; j < 16; j++) vret[i][j] = -1.0;
    if (!$value$plusargs("vret=%s", fname)) $fatal(1, "seq_model_tb: no +vret=FILE");
    fd = $fopen(fname, "r");
    if (fd == 0) $fatal(1, "seq_model_tb: cannot open %s", fname);
    while ($fgets(line, fd) > 0) begin
      n = $sscanf(line, "%d %d %f", r, c, v);
      if (n != 3 || r < 0 || r > 15 || c < 0 || c > 15) continue;  // the model rejects such lines
      vret[r][c] = v;
    end
    $fclose(fd);
    for (int i = 0; i < 16; i++)
      for (int j = 0; j < 16; j++)
        if (vret[i][j] < 0.0) $fatal(1, "seq_model_tb: %s has no voltage for cell %0d %0d", fname, i, j);
  endtask

  // ---------------------------------------------------------------- the reference
  logic [15:0] mem[16];  // what was written
  logic [15:0] lost[16];  // cells lost since (a read must not give the written bit)
  logic [15:0] e_q = 16'h0000;  // Q
  logic [15:0] e_lost = 16'h0000;  // Q bits from lost cells
  logic e_rdy = 1'b0;
  int rel = 0;  // edges with RST_N high since reset (3: out of reset)
  logic cs_prev = 1'b0;  // CS at the edge before, as ctrl's flop holds it (cleared in reset)
  logic arm_prev = 1'b0;  // the sequencer selected after the edge before

  // at a rising edge, with the inputs of this cycle
  task automatic ref_edge();
    logic go;
    if (!rst_n) begin
      rel = 0;
      e_rdy = 1'b0;
      cs_prev = 1'b0;
      arm_prev = 1'b0;
      return;
    end
    go = ce && cs && cs_prev && arm_prev;
    if (go && we) begin
      mem[a] = d;
      lost[a] = 16'h0000;
    end else if (go) begin
      e_q = mem[a];
      e_lost = lost[a];
    end
    if (rel < 3) rel++;
    e_rdy = (rel >= 3) ? cs : 1'b0;
    arm_prev = (rel >= 3) && cs;
    cs_prev = cs;
  endtask

  // the retention voltage of the cell that holds bit J of word I: its column by the repair pins
  function automatic real vret_of(input int i, input int j);
    int c = (rep_en && j >= int'(rep_col)) ? j + 1 : j;
    return (c == 16) ? vret_v : vret[i][c];
  endfunction

  // the cells that a settled standby at LEVEL loses
  task automatic ref_standby(input int level);
    if (level == 0) return;
    for (int i = 0; i < 16; i++)
      for (int j = 0; j < 16; j++) if (vret_of(i, j) > vm_lvl[level]) lost[i][j] = 1'b1;
  endtask

  task automatic check();
    if ($isunknown(rdy)) fail($sformatf("RDY is %b", rdy));
    else if (rdy !== e_rdy) fail($sformatf("RDY %b, expected %b (edges out of reset %0d)", rdy, e_rdy, rel));
    for (int k = 0; k < 16; k++) begin
      if (e_lost[k]) begin
        if (q[k] === e_q[k]) fail($sformatf("Q[%0d] %b from a lost cell: the written bit", k, q[k]));
      end else if ($isunknown(q[k])) fail($sformatf("Q[%0d] is %b", k, q[k]));
      else if (q[k] !== e_q[k]) fail($sformatf("Q[%0d] %b, expected %b", k, q[k], e_q[k]));
    end
  endtask

  // ---------------------------------------------------------------- stimulus
  // One cycle: inputs at CLK's fall, the check of the cycle before just before the rise, the rise.
  task automatic cycle(input logic rst_v, input logic cs_v, input logic ce_v, input logic we_v,
                       input logic [1:0] lvl_v, input logic [3:0] a_v, input logic [15:0] d_v);
    rst_n = rst_v;
    cs = cs_v;
    ce = ce_v;
    we = we_v;
    lvl = lvl_v;
    a = a_v;
    d = d_v;
    if (!rst_v) ref_edge();  // RST_N low acts at once (asynchronous): RDY low from here
    #(TCHECK) check();
    #(TCK / 2 - TCHECK) clk = 1'b1;
    ref_edge();
    #(TCK / 2) clk = 1'b0;
  endtask

  task automatic idle(input logic cs_v, input logic [1:0] lvl_v);
    cycle(1'b1, cs_v, 1'b0, 1'b0, lvl_v, 4'd0, 16'h0000);
  endtask
  task automatic write(input logic [3:0] a_v, input logic [15:0] d_v);
    cycle(1'b1, 1'b1, 1'b1, 1'b1, lvl, a_v, d_v);
  endtask
  task automatic read(input logic [3:0] a_v);
    cycle(1'b1, 1'b1, 1'b1, 1'b0, lvl, a_v, 16'h0000);
  endtask

  // the clock held low (a standby wait); the check of the cycle before is made first
  task automatic hold_clock(input real ns);
    #(TCHECK) check();
    #(ns);
  endtask

  function automatic logic [15:0] cb_word(input int w, input bit inverse);
    return (w % 2 == 0 ? 16'haaaa : 16'h5555) ^ {16{inverse}};
  endfunction

  task automatic write_all(input bit inverse);
    for (int w = 0; w < 16; w++) write(w[3:0], cb_word(w, inverse));
  endtask
  task automatic read_all();
    for (int w = 0; w < 16; w++) read(w[3:0]);
  endtask

  // standby at LEVEL with the tester's wait, then the wake cycle with a request (refused), then
  // every word read
  task automatic standby_wake(input int level, input bit wake_write);
    phase = $sformatf("standby at L%0d", level);
    idle(1'b0, level[1:0]);  // the standby entry edge
    idle(1'b0, level[1:0]);  // one more edge in standby (RDY low)
    hold_clock(TWAIT);
    ref_standby(level);
    phase = $sformatf("wake from L%0d, %s request in the wake cycle", level, wake_write ? "write" : "read");
    if (wake_write) cycle(1'b1, 1'b1, 1'b1, 1'b1, level[1:0], 4'd3, ~cb_word(3, 1'b0));
    else cycle(1'b1, 1'b1, 1'b1, 1'b0, level[1:0], 4'd6, 16'h0000);
    phase = $sformatf("read after L%0d", level);
    read_all();
  endtask

  initial begin
    rst_n = 1'b0;  // from X: the power-up reset's edge
    read_tables();
    for (int i = 0; i < 16; i++) begin
      mem[i] = 16'hxxxx;  // never compared before it is written
      lost[i] = 16'h0000;
    end

    // 1. Power-up: RST_N low from time 0 with CS high and requests at the pins: RDY low, Q known.
    #0.5 check();
    #(TCK / 2 - 0.5);
    repeat (2) cycle(1'b0, 1'b1, 1'b1, 1'b0, 2'd0, 4'd1, 16'h0000);
    repeat (2) cycle(1'b0, 1'b1, 1'b1, 1'b1, 2'd3, 4'd2, 16'hffff);
    e_q = q;  // the power-up Q (known: checked above); nothing may move it until a read

    // 2. Release with CS high and a read at the first edge after reset: refused (Q holds);
    //    then the wake edge, and the array written and read.
    phase = "release, read at the first edge";
    read(4'd0);
    idle(1'b1, 2'd0);
    idle(1'b1, 2'd0);
    phase = "write and read";
    write_all(1'b0);
    read_all();

    // 3. Standby at each level, lowest VM first, then back up; both patterns; a request in each
    //    wake cycle (refused: the write leaves word 3, the read leaves Q).
    standby_wake(3, 1'b1);
    write_all(1'b1);
    standby_wake(2, 1'b0);
    write_all(1'b0);
    standby_wake(1, 1'b1);
    write_all(1'b1);
    standby_wake(0, 1'b0);

    // 4. CS low: requests refused (the write leaves the word, the read leaves Q); standby at L0.
    phase = "requests with CS low";
    write_all(1'b0);
    read(4'd9);
    cycle(1'b1, 1'b0, 1'b1, 1'b1, 2'd0, 4'd4, 16'h1234);
    cycle(1'b1, 1'b0, 1'b1, 1'b0, 2'd0, 4'd8, 16'h0000);
    cycle(1'b1, 1'b0, 1'b1, 1'b1, 2'd0, 4'd5, 16'h4321);
    idle(1'b1, 2'd0);  // the wake edge
    read_all();

    // 5. Reset again with data in the array; a write at the first edge after the release is
    //    refused (the array keeps its word), reads after it give the data.
    phase = "reset with data, write at the first edge";
    repeat (2) cycle(1'b0, 1'b1, 1'b0, 1'b0, 2'd0, 4'd0, 16'h0000);
    write(4'd7, 16'h0f0f);
    idle(1'b1, 2'd0);
    idle(1'b1, 2'd0);
    read_all();

    // 6. The clock kept running through a short standby at L0, and CS toggling every cycle.
    phase = "cs toggling";
    for (int i = 0; i < 8; i++) cycle(1'b1, i[0], 1'b1, 1'b0, 2'd0, i[3:0], 16'h0000);
    idle(1'b1, 2'd0);
    read_all();

    // 7. Repair: REP_EN high, REP_COL 5, set under reset (static pins); the array written again
    //    (column 5 is cut off, the spare holds bit 15), standby at L3 (the spare's cells, at
    //    vret_v, lose every bit 15; the weak cell of column 12 is now bit 11 and lost; column 5's
    //    is cut out) and at L2 (only column 12's weak cell lost).
    phase = "reset into repair of column 5";
    rep_en = 1'b1;
    rep_col = 4'd5;
    repeat (2) cycle(1'b0, 1'b1, 1'b0, 1'b0, 2'd0, 4'd0, 16'h0000);
    idle(1'b1, 2'd0);
    idle(1'b1, 2'd0);
    idle(1'b1, 2'd0);
    phase = "repaired: write and read";
    write_all(1'b0);
    read_all();
    standby_wake(3, 1'b0);
    write_all(1'b1);
    standby_wake(2, 1'b1);
    idle(1'b1, 2'd0);
    #(TCHECK) check();
    #1;
    $display("seq_model_tb: failures = %0d", failures);
    $finish(0);
  end

endmodule

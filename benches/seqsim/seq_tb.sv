// seq_tb: self-checking RTL bench of the sequencer (rtl/seq.sv).
//
// After every rising CLK edge (and after every asynchronous reset) the outputs are compared
// with a reference of the architecture's mode table, written here from the table and not
// from the RTL: a count of edges since reset ended, and the mode as a plain variable.
// Invariants are checked at every sample as well: exactly one of Q1 and the three diode
// paths on, nothing armed with a diode path on, no X, and outputs that move only at a
// rising CLK edge or when RST_N falls. Directed cases first, then 2,000 random cycles from a
// fixed seed. Prints one line, "failures = N", after any failure messages.
//
// The repair decode (kill, sh: gates on the static pins REP_EN and REP_COL) is compared at
// every sample with its own reference, written from the definition as masks: kill is one-hot
// at REP_COL (at 16, the spare, with REP_EN low), sh is every column above REP_COL. Beside it:
// exactly one kill high; every bit of a word in exactly one column that is not cut off (bit j
// in column j below REP_COL, in j + 1 from it on) and read back from that column; no X or Z
// (from power-up on, before any clock edge and with RST_N still X); kill and sh moving only
// when REP_EN or REP_COL moves (never at a clock edge or a reset). A directed sweep sets REP_EN
// low and high with every REP_COL, each through a round of the modes and a reset; the random
// cycles move the pins now and then.

`timescale 1ns / 1ps

module seq_tb;

  localparam int unsigned NRANDOM = 2000;  // random cycles
  localparam int unsigned MAXMSG = 40;  // failure messages printed (all are counted)
  localparam real TCK = 4.0;  // ns: 250 MHz, the macro's clock

  logic clk = 1'b0;
  logic rst_n;  // X until the first statement drives it low: a power-up reset edge
  logic cs = 1'b0;
  logic [1:0] lvl = 2'd0;
  logic rep_en = 1'b1;  // a repaired die at power-up: column 5 replaced
  logic [3:0] rep_col = 4'd5;
  logic bs_n, pch_en, arm, rdy;
  logic [3:1] dcl_n;
  logic [16:0] kill;
  logic [16:1] sh;

  seq dut (
      .clk(clk),
      .rst_n(rst_n),
      .cs(cs),
      .lvl(lvl),
      .bs_n(bs_n),
      .dcl_n(dcl_n),
      .pch_en(pch_en),
      .arm(arm),
      .rdy(rdy),
      .rep_en(rep_en),
      .rep_col(rep_col),
      .kill(kill),
      .sh(sh)
  );

  always #(TCK / 2) clk = ~clk;

  int unsigned failures = 0;
  string phase = "start";

  task automatic fail(input string what);
    failures++;
    if (failures <= MAXMSG)
      $display("FAIL %.1f ns [%s]: %s (bs_n=%b dcl_n=%b pch_en=%b arm=%b rdy=%b)", $realtime,
               phase, what, bs_n, dcl_n, pch_en, arm, rdy);
  endtask

  // ---------------------------------------------------------------- reference of the table
  // e_*: expected outputs. Reset ends on the second rising edge that sees RST_N high (two-flop
  // release); that edge and the one before it change nothing; the table applies from the next.
  typedef enum {
    M_STBY,
    M_WAKE,
    M_ACTIVE
  } mode_t;
  mode_t      mode;
  int         rel_edges;
  logic       e_bs_n, e_pch_en, e_arm, e_rdy;
  logic [3:1] e_dcl_n;

  task automatic ref_reset();
    mode      = M_STBY;
    rel_edges = 0;
    e_bs_n    = 1'b0;  // VM at VDDA
    e_dcl_n   = 3'b111;
    e_pch_en  = 1'b1;
    e_arm     = 1'b0;
    e_rdy     = 1'b0;
  endtask

  task automatic ref_edge(input logic cs_k, input logic [1:0] lvl_k);
    if (rel_edges < 3) rel_edges++;
    if (rel_edges < 3) return;  // still in reset at this edge
    if (!cs_k) mode = M_STBY;
    else if (mode == M_STBY) mode = M_WAKE;
    else mode = M_ACTIVE;
    e_rdy = cs_k;
    if (mode == M_STBY) begin
      e_bs_n   = (lvl_k == 2'd0) ? 1'b0 : 1'b1;
      e_dcl_n  = {lvl_k != 2'd3, lvl_k != 2'd2, lvl_k != 2'd1};
      e_pch_en = 1'b0;
      e_arm    = 1'b0;
    end else begin
      e_bs_n   = 1'b0;
      e_dcl_n  = 3'b111;
      e_pch_en = 1'b1;
      e_arm    = 1'b1;
    end
  endtask

  // The reference moves on the same events as the design; the checks run 1 ns later.
  always @(negedge rst_n) ref_reset();
  always @(posedge clk) if (rst_n === 1'b1) ref_edge(cs, lvl);

  task automatic compare();
    if ({bs_n, dcl_n, pch_en, arm, rdy} !== {e_bs_n, e_dcl_n, e_pch_en, e_arm, e_rdy})
      fail($sformatf("expected bs_n=%b dcl_n=%b pch_en=%b arm=%b rdy=%b", e_bs_n, e_dcl_n,
                     e_pch_en, e_arm, e_rdy));
    if (int'(bs_n) + int'(dcl_n[1]) + int'(dcl_n[2]) + int'(dcl_n[3]) != 3)
      fail("not exactly one of Q1 and the diode paths on");
    if (arm === 1'b1 && (dcl_n !== 3'b111 || bs_n !== 1'b0))
      fail("armed while VM is not on Q1 alone");
  endtask

  // Repair decode, from its definition as masks (not the RTL's loop): kill one-hot at the
  // replaced column (the spare with the repair unused), sh every column above it.
  task automatic compare_rep(input string where);
    logic [16:0] e_kill;
    logic [16:1] e_sh;
    int          holder;
    int          nstore;
    e_kill = rep_en ? (17'd1 << rep_col) : (17'd1 << 16);
    e_sh   = rep_en ? (16'hffff << rep_col) : 16'h0000;
    // any X or Z (a reduction: Icarus's $isunknown misreads a concatenation)
    if ((^{kill, sh}) === 1'bx) begin
      fail($sformatf("%s: X or Z on kill=%b sh=%b (rep_en=%b rep_col=%0d)", where, kill, sh,
                     rep_en, rep_col));
      return;
    end
    if ({kill, sh} !== {e_kill, e_sh})
      fail($sformatf("%s: rep_en=%b rep_col=%0d gave kill=%b sh=%b, expected kill=%b sh=%b",
                     where, rep_en, rep_col, kill, sh, e_kill, e_sh));
    if ($countones(kill) != 1) fail($sformatf("%s: %0d columns cut off", where, $countones(kill)));
    // the word's bits as the columns' data choices store them: column c (not cut off) holds
    // bit c - 1 if sh[c], else bit c; each bit j must sit in one column, j or j + 1 as defined
    for (int j = 0; j < 16; j++) begin
      nstore = 0;
      holder = -1;
      for (int c = 0; c <= 16; c++) begin
        if (kill[c]) continue;
        if ((c >= 1 && sh[c]) ? (c - 1 == j) : (c == j)) begin
          nstore++;
          holder = c;
        end
      end
      if (nstore != 1)
        fail($sformatf("%s: bit %0d stored in %0d columns (rep_en=%b rep_col=%0d)", where, j,
                       nstore, rep_en, rep_col));
      else if (holder != ((rep_en && j >= int'(rep_col)) ? j + 1 : j))
        fail($sformatf("%s: bit %0d in column %0d (rep_en=%b rep_col=%0d)", where, j, holder,
                       rep_en, rep_col));
      // and read back from there: output latch j takes column j + 1 if sh[j + 1], else j
      else if (((j + 1 <= 16 && sh[j+1]) ? j + 1 : j) != holder)
        fail($sformatf("%s: bit %0d read from column %0d, stored in %0d (rep_en=%b rep_col=%0d)",
                       where, j, (j + 1 <= 16 && sh[j+1]) ? j + 1 : j, holder, rep_en, rep_col));
    end
  endtask

  always @(posedge clk) #1 compare();
  always @(negedge rst_n) #1 compare();
  always @(posedge clk) #1 compare_rep("after a CLK edge");
  always @(negedge rst_n) #1 compare_rep("in reset");
  always @(rep_en, rep_col) #0.5 compare_rep("after a REP pin moved");

  // Registered outputs: a change at any other instant than a rising edge or RST_N falling.
  realtime t_edge = 0.0, t_rst = 0.0;
  always @(posedge clk) t_edge = $realtime;
  always @(negedge rst_n) t_rst = $realtime;
  always @(bs_n, dcl_n, pch_en, arm, rdy)
    if ($realtime != 0.0 && $realtime != t_edge && $realtime != t_rst)
      fail("an output moved between edges");
  // The repair decode: it moves with its static pins only, never at an edge or a reset.
  realtime t_rep = 0.0;
  always @(rep_en, rep_col) t_rep = $realtime;
  always @(kill, sh)
    if ($realtime != 0.0 && $realtime != t_rep) fail("kill or sh moved without REP_EN or REP_COL");

  // ---------------------------------------------------------------- stimulus
  // Inputs change at the falling edge, as on the macro's pins; RST_N may fall at any time.
  task automatic cycle(input logic cs_v, input logic [1:0] lvl_v);
    @(negedge clk);
    cs  = cs_v;
    lvl = lvl_v;
  endtask

  // The repair pins are set between edges, as the trim sets its fuse word.
  task automatic set_rep(input logic en_v, input logic [3:0] col_v);
    @(negedge clk);
    #0.3;
    rep_en  = en_v;
    rep_col = col_v;
  endtask

  task automatic expect_now(input logic arm_v, input logic rdy_v, input logic bs_n_v,
                            input logic pch_en_v, input string what);
    #1;
    if ({arm, rdy, bs_n, pch_en} !== {arm_v, rdy_v, bs_n_v, pch_en_v}) fail(what);
  endtask

  // level sequence in standby: every step up and down, and jumps
  logic [1:0] lvl_seq[10] = '{2'd0, 2'd1, 2'd2, 2'd3, 2'd2, 2'd1, 2'd0, 2'd3, 2'd0, 2'd2};

  integer seed = 32'h5eed_1e5a;  // fixed: the random run is the same every time
  integer seed_rep = 32'h0e9a_17c0;  // the repair pins' own draw, so cs and lvl keep theirs
  int r, r_rep;

  initial begin
    rst_n = 1'b0;
    ref_reset();

    // 1. Reset: safe state at once, held while CLK runs, whatever CS and LVL do. The repaired
    //    die's decode is there at power-up, with RST_N X before this and no clock edge yet.
    phase = "reset";
    #1;
    compare();
    compare_rep("at power-up");
    repeat (4) cycle(1'b1, 2'd3);
    repeat (4) cycle(1'b0, 2'd2);

    // 2. Release with CS held high through reset: the two edges that end reset give neither
    //    ARM nor RDY; VM stays on Q1 and precharge on throughout; the next edge wakes.
    phase = "release, cs held";
    cycle(1'b1, 2'd3);
    @(negedge clk) rst_n = 1'b1;
    @(posedge clk) expect_now(1'b0, 1'b0, 1'b0, 1'b1, "first edge after release armed or ready");
    @(posedge clk) expect_now(1'b0, 1'b0, 1'b0, 1'b1, "releasing edge armed or ready");
    @(posedge clk) expect_now(1'b1, 1'b1, 1'b0, 1'b1, "no wake on the first edge out of reset");
    repeat (3) cycle(1'b1, 2'd3);

    // 3. Reset again, release with CS low: standby at the level, then the full round
    //    STBY -> WAKE -> ACTIVE -> STBY at each level.
    phase = "release, cs low";
    @(negedge clk) rst_n = 1'b0;
    cs = 1'b0;
    repeat (2) cycle(1'b0, 2'd3);
    @(negedge clk) rst_n = 1'b1;
    repeat (4) cycle(1'b0, 2'd3);
    phase = "round trip";
    for (int l = 0; l < 4; l++) begin
      repeat (2) cycle(1'b0, l[1:0]);
      repeat (4) cycle(1'b1, l[1:0]);
      repeat (2) cycle(1'b0, l[1:0]);
    end

    // 4. CS drops in the wake cycle: WAKE -> STBY.
    phase = "wake aborted";
    for (int l = 0; l < 4; l++) begin
      cycle(1'b1, l[1:0]);
      cycle(1'b0, l[1:0]);
      repeat (2) cycle(1'b0, l[1:0]);
    end

    // 5. CS toggling every cycle.
    phase = "cs toggling";
    for (int i = 0; i < 24; i++) cycle(i[0], 2'd3 - i[3:2]);

    // 6. LVL changed in standby: 0, 1, 2, 3 and back, and jumps.
    phase = "level in standby";
    foreach (lvl_seq[i]) repeat (2) cycle(1'b0, lvl_seq[i]);

    // 7. A bad request: LVL moved while selected must never open a diode path.
    phase = "level while active";
    repeat (2) cycle(1'b1, 2'd1);
    for (int i = 0; i < 16; i++) cycle(1'b1, i[1:0] ^ i[3:2]);
    cycle(1'b0, 2'd2);
    cycle(1'b0, 2'd2);

    // 8. RST_N falling between edges while active, and in standby.
    phase = "asynchronous reset";
    repeat (3) cycle(1'b1, 2'd2);
    @(posedge clk) #1.3 rst_n = 1'b0;
    repeat (2) cycle(1'b1, 2'd2);
    @(negedge clk) rst_n = 1'b1;
    repeat (5) cycle(1'b0, 2'd3);
    @(posedge clk) #0.7 rst_n = 1'b0;
    @(negedge clk) rst_n = 1'b1;
    repeat (4) cycle(1'b0, 2'd3);

    // 9. Repair decode: REP_EN low with every REP_COL (ignored: the spare cut off), then high
    //    with every REP_COL; each setting held through a standby, a wake and access, and a
    //    reset, which must leave kill and sh where they are.
    phase = "repair sweep";
    for (int e = 0; e < 2; e++) begin
      for (int k = 0; k < 16; k++) begin
        set_rep(e[0], k[3:0]);
        cycle(1'b0, 2'd2);
        repeat (3) cycle(1'b1, 2'd2);
        @(negedge clk) rst_n = 1'b0;
        cycle(1'b1, 2'd2);
        @(negedge clk) rst_n = 1'b1;
        repeat (3) cycle(1'b0, 2'd3);
      end
    end
    set_rep(1'b1, 4'd5);

    // 10. Random cycles: CS in runs, LVL now and then, rare resets (some between edges), and
    //     now and then a new repair setting.
    phase = "random";
    for (int i = 0; i < NRANDOM; i++) begin
      r = $random(seed);
      r_rep = $random(seed_rep);
      @(negedge clk);
      if (r_rep[4:0] == 5'd0) begin
        rep_en  = r_rep[8];
        rep_col = r_rep[12:9];
      end
      if (r[3:0] < 4'd5) cs = ~cs;
      if (r[7:4] == 4'd0) lvl = r[9:8];
      if (r[17:10] == 8'd0) rst_n = 1'b0;
      else if (rst_n == 1'b0 && r[18]) rst_n = 1'b1;
      if (r[27:20] == 8'd1 && rst_n) begin
        @(posedge clk) #0.9 rst_n = 1'b0;
      end
    end
    @(negedge clk);

    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule

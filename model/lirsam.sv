// lirsam: real-number model of the Lirsam macro (256 bits, 16 words x 16 bits, local DC level
// control of the array supply VM, a spare 17th column with shift repair). The sequencer is the RTL
// itself (rtl/seq.sv, unchanged, with its repair decode); the analog part (each column's VM, the
// cells' retention, the read and write paths) is modelled here in real numbers.
//
// Ports: the macro's (architecture, "Macro ports"); the supplies VDD and VDDA are `input real`.
//
// Parameters: a plain text table, one "name value" a line ('#' starts a comment), read at time 0
// from the file given by +params=FILE; the model bench (lirsam/model.py) writes it from block
// simulations at its corner. A missing file, a line that does not parse, an unknown name, or a
// missing name stops the simulation ($fatal). Names carry their units:
//   vdd_v, vdda_v            supplies at which the table was taken (other supplies: a warning,
//                            the delays are used as they are, the levels shift with VDDA)
//   t_clk_wl_ns              CLK rising (VDD/2) to the word line rising (VDD/2)
//   t_wl_sae_ns              word line rising to SAE rising (both VDD/2)
//   t_sae_q_ns               SAE rising to the last Q bit within 10% of VDD of its new level
//   tau_restore_ns           VM's time constant towards VDDA once the sequencer's BS_N falls (the
//                            header drivers' delay folded in)
//   vm_l1_v, vm_l2_v, vm_l3_v  settled VM in standby through 1, 2, 3 diodes (at vdda_v)
//   tau_fall_ms              VM's time constant towards the level in standby (leakage only)
//   tau_fall_l1_ms .. l3_ms  optional: the same for one level (default tau_fall_ms)
//   vret_v                   nominal cell retention voltage (hold margin zero), every cell
//   i_stby_l1_na .. l3_na    optional: standby VDDA current by level (reported, not used)
// Per-die retention voltages: +vret=FILE, lines "row col volts" (row = word, col = the physical
// column), each cell exactly once: 256 lines (columns 0..15; the spare's cells then have vret_v)
// or 272 (the spare, column 16, too); without it every cell has vret_v.
// Per-die defects: +die=FILE (optional), a die description, one item a line ('#' comments):
//   vm COL V0 V1 V2 V3    column COL's own settled VM with Q1 on (V0) and at levels 1..3 (at
//                         vdda_v; they shift with VDDA as the table's do), in place of the table's
//                         VDDA and vm_lk_v: a column with a VM-to-VSS short (benches/defect_vm.sp)
//   stuck ROW COL BIT     the cell holds BIT whatever is written and whatever VM does: one of its
//                         nodes bridged to VSS
// COL is the physical column, 0..16 (16 the spare). Each column at most once in vm lines.
//
// Behaviour:
// - VM is a real, piecewise exponential between events (header changes, VDDA changes):
//       VM(t) = Vend + (V0 - Vend) exp(-(t - t0) / tau)
//   with V0 = VM at the event t0 and
//       BS_N = 0:              Vend = VDDA,                          tau = tau_restore
//       BS_N = 1, DCL_Nk = 0:  Vend = vm_lk_v + (VDDA - vdda_v),     tau = tau_fall (of level k)
//                              (VM moves one-for-one with the supply: architecture, "Trim")
//       every path off:        Vend = 0 (VM leaks to VSS),           tau = tau_fall
//   It is never stepped: the time at which VM falls through a cell's retention voltage is
//   solved from the same equation,
//       t_loss = t0 + tau ln((V0 - Vend) / (vret - Vend))      (Vend < vret < V0)
//   and the model waits for the earliest such time (or the next event).
//   Each of the 17 columns has its own VM (the VM line is cut at every column edge), each its own
//   segment with its own Vend (the table's levels, or the die description's for that column); a
//   column cut off (the sequencer's kill[c], high) has Vend = 0 (its header rail is cut from VDDA)
//   with tau_fall, whatever the headers do.
// - Repair: REP_EN and REP_COL (static pins) go to the sequencer, whose kill[16:0] and sh[16:1]
//   the model uses as the columns' periphery does: column i writes D[i-1] if sh[i], else D[i]
//   (the spare, column 16, only ever D[15]); a cut-off column writes nothing (its write driver is
//   off); Q[j] is column j + 1 if sh[j + 1], else column j. With REP_EN = 0 the spare is cut off.
// - A cell whose VM falls below its retention voltage loses its bit: it reads X until written.
//   A tester comparing Q with !== sees it as a fail.
// - An access at edge k is carried out only if CE(k) = CS(k) = CS(k-1) = 1 and ARM = 1 (ARM: the
//   sequencer's permission, as it was before the edge); otherwise the array and Q are unchanged.
//   RST_N low clears CS(k-1).
// - A read's Q appears t_clk_wl + t_wl_sae + t_sae_q after CLK rises; the word is taken when
//   SAE rises. Q holds between reads; it starts at 0 (a model convention: the transistors'
//   output latch powers up in either state).
// - A write takes place when the word line rises. It needs each written column's VM restored:
//   VDDA - VM <= 30 mV, or that column's cell becomes X, and the model reports an error ($error,
//   counted in `errors`) if the column's VM was still on its way up (an access before VM has
//   restored). A column whose own restored level lies more than 30 mV under VDDA (a defect in the
//   die description) is reported once as a note instead: its bits are X, as a tester sees them.
//   A read takes each column's bit the same way. An unknown control input (REP pins included) at
//   an edge where the macro is selected is reported too.

`timescale 1ns / 1ps

module lirsam (
    input  real         VDD,
    input  real         VDDA,
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        CS,
    input  logic [ 1:0] LVL,
    input  logic        CE,
    input  logic        WE,
    input  logic [ 3:0] A,
    input  logic [15:0] D,
    input  logic        REP_EN,
    input  logic [ 3:0] REP_COL,
    output logic [15:0] Q,
    output logic        RDY
);

  localparam real VM_RESTORED_V = 0.030;  // VDDA - VM allowed at a write (the vm_restore row's bar)
  localparam real NS_PER_MS = 1.0e6;

  localparam int NCOL = 17;  // 16 columns and the spare (column 16)

  // ---- the sequencer, unchanged RTL --------------------------------------------------------
  logic        bs_n, pch_en, arm;
  logic [ 3:1] dcl_n;
  logic [16:0] kill;
  logic [16:1] sh;
  seq u_seq (
      .clk   (CLK),
      .rst_n (RST_N),
      .cs    (CS),
      .lvl   (LVL),
      .bs_n  (bs_n),
      .dcl_n (dcl_n),
      .pch_en(pch_en),
      .arm   (arm),
      .rdy   (RDY),
      .rep_en (REP_EN),
      .rep_col(REP_COL),
      .kill   (kill),
      .sh     (sh)
  );

  // ---- parameter table ---------------------------------------------------------------------
  real t_clk_wl_ns, t_wl_sae_ns, t_sae_q_ns, tau_restore_ns, tau_fall_ns, tau_fall_lvl_ns[1:3];
  real vm_lvl_v[1:3], vret_v, vdd_v, vdda_v;
  real vret[0:15][0:NCOL-1];  // per cell: [word][physical column]
  real colvm[0:NCOL-1][0:3];  // per column: restored VM (0) and the levels (1..3), at vdda_v
  bit  is_stuck[0:15][0:NCOL-1];
  logic stuck_bit[0:15][0:NCOL-1];
  bit  loaded = 0;
  int  errors = 0;

  // the table as read: value and presence by the index of its name
  localparam int NPAR = 17;
  real ptab[0:NPAR-1];
  bit  pgot[0:NPAR-1];

  // names 11..13 are optional and only reported; 14..16 optional, default tau_fall_ms
  string pname[0:NPAR-1] = '{"vdd_v", "vdda_v", "t_clk_wl_ns", "t_wl_sae_ns", "t_sae_q_ns",
                             "tau_restore_ns", "vm_l1_v", "vm_l2_v", "vm_l3_v", "tau_fall_ms",
                             "vret_v", "i_stby_l1_na", "i_stby_l2_na", "i_stby_l3_na",
                             "tau_fall_l1_ms", "tau_fall_l2_ms", "tau_fall_l3_ms"};

  function automatic int index_of(input string name);
    for (int i = 0; i < NPAR; i++) if (pname[i] == name) return i;
    return -1;
  endfunction

  function automatic real need(input string name, input string file);
    int i = index_of(name);
    if (!pgot[i]) $fatal(1, "lirsam model: %s has no parameter %s", file, name);
    return ptab[i];
  endfunction

  task automatic read_params();
    string file, line, name, extra;
    real value;
    int fd, n, i, lineno = 0;
    foreach (pgot[k]) pgot[k] = 0;
    if (!$value$plusargs("params=%s", file))
      $fatal(1, "lirsam model: no parameter table given (+params=FILE)");
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "lirsam model: cannot open the parameter table %s", file);
    while ($fgets(line, fd) > 0) begin
      lineno++;
      n = $sscanf(line, "%s", name);
      if (n < 1 || name.substr(0, 0) == "#") continue;  // blank line or comment
      n = $sscanf(line, "%s %f %s", name, value, extra);
      if (n != 2 || (n == 3 && extra.substr(0, 0) != "#"))
        $fatal(1, "lirsam model: %s line %0d does not parse as \"name value\": %s", file, lineno, line);
      i = index_of(name);
      if (i < 0) $fatal(1, "lirsam model: %s line %0d: unknown parameter %s", file, lineno, name);
      if (pgot[i]) $fatal(1, "lirsam model: %s line %0d: %s given twice", file, lineno, name);
      ptab[i] = value;
      pgot[i] = 1;
    end
    $fclose(fd);
    vdd_v          = need("vdd_v", file);
    vdda_v         = need("vdda_v", file);
    t_clk_wl_ns    = need("t_clk_wl_ns", file);
    t_wl_sae_ns    = need("t_wl_sae_ns", file);
    t_sae_q_ns     = need("t_sae_q_ns", file);
    tau_restore_ns = need("tau_restore_ns", file);
    vm_lvl_v[1]    = need("vm_l1_v", file);
    vm_lvl_v[2]    = need("vm_l2_v", file);
    vm_lvl_v[3]    = need("vm_l3_v", file);
    tau_fall_ns    = need("tau_fall_ms", file) * NS_PER_MS;
    for (int k = 1; k <= 3; k++) tau_fall_lvl_ns[k] = pgot[13 + k] ? ptab[13 + k] * NS_PER_MS : tau_fall_ns;
    vret_v         = need("vret_v", file);
    if (t_clk_wl_ns < 0 || t_wl_sae_ns < 0 || t_sae_q_ns < 0 || tau_restore_ns <= 0 || tau_fall_ns <= 0 ||
        tau_fall_lvl_ns[1] <= 0 || tau_fall_lvl_ns[2] <= 0 || tau_fall_lvl_ns[3] <= 0)
      $fatal(1, "lirsam model: %s: delays must be >= 0 and time constants > 0", file);
  endtask

  task automatic read_vret();
    string file, line, extra;
    int fd, n, r, c, lineno = 0, count = 0;
    real v;
    bit seen[0:15][0:NCOL-1];
    foreach (vret[i, j]) vret[i][j] = vret_v;
    if (!$value$plusargs("vret=%s", file)) return;
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "lirsam model: cannot open the retention file %s", file);
    foreach (seen[i, j]) seen[i][j] = 0;
    while ($fgets(line, fd) > 0) begin
      lineno++;
      n = $sscanf(line, "%s", extra);
      if (n < 1 || extra.substr(0, 0) == "#") continue;
      n = $sscanf(line, "%d %d %f %s", r, c, v, extra);
      if (n != 3 || r < 0 || r > 15 || c < 0 || c >= NCOL)
        $fatal(1, "lirsam model: %s line %0d is not \"row col volts\" (row 0..15, col 0..16): %s", file, lineno, line);
      if (seen[r][c]) $fatal(1, "lirsam model: %s line %0d: cell %0d %0d given twice", file, lineno, r, c);
      seen[r][c] = 1;
      vret[r][c] = v;
      count++;
    end
    $fclose(fd);
    if (count != 256 && count != 272)
      $fatal(1, "lirsam model: %s gives %0d cells, not 256 (or 272 with the spare)", file, count);
    if (count == 256) for (int i = 0; i < 16; i++) if (seen[i][16]) $fatal(1, "lirsam model: %s: 256 cells but some in the spare column", file);
  endtask

  // the die description (+die=FILE): per-column VM levels and stuck cells
  task automatic read_die();
    string file, line, kind, extra;
    int fd, n, r, c, b, lineno = 0;
    real v0, v1, v2, v3;
    bit vm_seen[0:NCOL-1];
    foreach (colvm[i]) begin
      colvm[i][0] = vdda_v;
      for (int k = 1; k <= 3; k++) colvm[i][k] = vm_lvl_v[k];
      vm_seen[i] = 0;
    end
    foreach (is_stuck[i, j]) begin
      is_stuck[i][j] = 0;
      stuck_bit[i][j] = 1'b0;
    end
    if (!$value$plusargs("die=%s", file)) return;
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "lirsam model: cannot open the die description %s", file);
    while ($fgets(line, fd) > 0) begin
      lineno++;
      n = $sscanf(line, "%s", kind);
      if (n < 1 || kind.substr(0, 0) == "#") continue;
      if (kind == "vm") begin
        n = $sscanf(line, "%s %d %f %f %f %f %s", kind, c, v0, v1, v2, v3, extra);
        if (n < 6 || (n == 7 && extra.substr(0, 0) != "#") || c < 0 || c >= NCOL)
          $fatal(1, "lirsam model: %s line %0d is not \"vm COL V0 V1 V2 V3\" (COL 0..16): %s", file, lineno, line);
        if (vm_seen[c]) $fatal(1, "lirsam model: %s line %0d: column %0d given twice", file, lineno, c);
        vm_seen[c] = 1;
        colvm[c][0] = v0;
        colvm[c][1] = v1;
        colvm[c][2] = v2;
        colvm[c][3] = v3;
      end else if (kind == "stuck") begin
        n = $sscanf(line, "%s %d %d %d %s", kind, r, c, b, extra);
        if (n < 4 || (n == 5 && extra.substr(0, 0) != "#") || r < 0 || r > 15 || c < 0 || c >= NCOL || b < 0 || b > 1)
          $fatal(1, "lirsam model: %s line %0d is not \"stuck ROW COL BIT\": %s", file, lineno, line);
        is_stuck[r][c] = 1;
        stuck_bit[r][c] = b[0];
      end else $fatal(1, "lirsam model: %s line %0d: unknown item %s", file, lineno, kind);
    end
    $fclose(fd);
  endtask

  // ---- VM: piecewise exponential per column, recomputed only at events ------------------------
  // VM of column c: vm_end[c] + (vm_v0[c] - vm_end[c]) exp(-(t - vm_t0) / vm_tau_ns[c])
  real  vm_v0[0:NCOL-1], vm_end[0:NCOL-1], vm_tau_ns[0:NCOL-1];
  real  vm_t0;
  event vm_segment;  // a new segment starts: loss times change

  function automatic real vm_col(input int c);
    return vm_end[c] + (vm_v0[c] - vm_end[c]) * $exp(-($realtime - vm_t0) / vm_tau_ns[c]);
  endfunction

  // the lowest VM over the columns that are not cut off (R25: what a bench reading VM reads)
  function automatic real vm_now();
    real v = 1.0e9;
    for (int c = 0; c < NCOL; c++) if (kill[c] !== 1'b1 && vm_col(c) < v) v = vm_col(c);
    return v;
  endfunction

  // a new segment for every column from its present value whenever the headers, a cut-off or
  // VDDA change
  task automatic vm_new_segment();
    real v[0:NCOL-1];
    for (int c = 0; c < NCOL; c++) v[c] = vm_col(c);
    vm_t0 = $realtime;
    for (int c = 0; c < NCOL; c++) begin
      vm_v0[c] = v[c];
      if (kill[c] === 1'b1) begin
        vm_end[c] = 0.0;  // cut off: the slice's header rail is cut from VDDA, VM leaks to VSS
        vm_tau_ns[c] = tau_fall_ns;
      end else if (bs_n === 1'b0) begin
        vm_end[c] = colvm[c][0] + (VDDA - vdda_v);  // Q1 on: restore to VDDA (a short: below)
        vm_tau_ns[c] = tau_restore_ns;
      end else begin
        vm_end[c] = 0.0;  // every path off: VM leaks to VSS
        vm_tau_ns[c] = tau_fall_ns;
        for (int k = 1; k <= 3; k++)
          if (dcl_n[k] === 1'b0) begin
            vm_end[c] = colvm[c][k] + (VDDA - vdda_v);
            vm_tau_ns[c] = tau_fall_lvl_ns[k];
          end
      end
    end
    ->vm_segment;
  endtask

  always @(bs_n, dcl_n, kill, VDDA) if (loaded) vm_new_segment();

  // ---- the array -----------------------------------------------------------------------------
  logic [NCOL-1:0] mem[0:15];  // [word][physical column]; X: never written, or lost

  // time at which column c's VM falls through V in the present segment; -1 if it never does
  function automatic real t_cross(input int c, input real v);
    if (!(vm_end[c] < v)) return -1.0;
    if (vm_v0[c] <= v) return $realtime;  // already below
    return vm_t0 + vm_tau_ns[c] * $ln((vm_v0[c] - vm_end[c]) / (v - vm_end[c]));
  endfunction

  // earliest loss among the cells that hold a bit (a stuck cell holds its bit); -1 if none falls
  function automatic real next_loss();
    real t, tmin = -1.0;
    foreach (mem[w]) for (int c = 0; c < NCOL; c++) if (mem[w][c] !== 1'bx && !is_stuck[w][c]) begin
      t = t_cross(c, vret[w][c]);
      if (t >= 0 && (tmin < 0 || t < tmin)) tmin = t;
    end
    return tmin;
  endfunction

  task automatic lose_due();
    real t;
    foreach (mem[w]) for (int c = 0; c < NCOL; c++) if (mem[w][c] !== 1'bx && !is_stuck[w][c]) begin
      t = t_cross(c, vret[w][c]);
      if (t >= 0 && t <= $realtime + 0.001) mem[w][c] = 1'bx;  // within the 1 ps time step
    end
  endtask

  // the loss watcher: sleep until the next loss or the next segment, never polling
  initial begin : loss_watch
    real t;
    wait (loaded);
    forever begin
      t = next_loss();
      fork
        if (t >= 0) #(t - $realtime); else @(vm_segment);
        @(vm_segment);
      join_any
      disable fork;
      lose_due();
    end
  end

  // ---- accesses ------------------------------------------------------------------------------
  logic cs_d;  // ctrl's CS(k-1) flop
  bit   warned = 0;

  bit noted[0:NCOL-1];  // a column whose restored level is low (a defect): said once

  // column c's VM restored for an access? If not: an error if VM is still rising towards a
  // restored level (an access too early), a note once if the column's own level is low (a defect)
  function automatic bit restored(input int c, input string what);
    if (VDDA - vm_col(c) <= VM_RESTORED_V) return 1;
    if (VDDA - vm_end[c] > VM_RESTORED_V) begin
      if (!noted[c]) $display("lirsam model: note: column %0d restores only to %.4f V, %.1f mV below VDDA: its bits read X",
                              c, vm_end[c], (VDDA - vm_end[c]) * 1e3);
      noted[c] = 1;
      return 0;
    end
    errors++;
    $error("lirsam model: %s at %.3f ns with VM of column %0d %.4f V, %.1f mV below VDDA (needs <= 30 mV)", what,
           $realtime, c, vm_col(c), (VDDA - vm_col(c)) * 1e3);
    return 0;
  endfunction

  // a word's columns as the shift repair stores it: column i takes D[i-1] if sh[i], else D[i]
  function automatic logic [NCOL-1:0] to_columns(input logic [15:0] d);
    logic [NCOL-1:0] col;
    col[0] = d[0];
    for (int i = 1; i < 16; i++) col[i] = sh[i] ? d[i-1] : d[i];
    col[16] = d[15];  // the spare's write driver takes DQ(15) only
    return col;
  endfunction

  // and back: Q[j] is column j + 1 if sh[j + 1], else column j
  function automatic logic [15:0] from_columns(input logic [NCOL-1:0] col);
    logic [15:0] q;
    for (int j = 0; j < 16; j++) q[j] = sh[j+1] ? col[j+1] : col[j];
    return q;
  endfunction

  // one access, started at CLK's rise: the word line at t_clk_wl, SAE t_wl_sae later, Q t_sae_q later
  task automatic access(input logic we, input logic [3:0] a, input logic [15:0] d);
    logic [NCOL-1:0] cols, word;
    #(t_clk_wl_ns);
    if (we) begin
      cols = to_columns(d);
      for (int c = 0; c < NCOL; c++) begin
        if (kill[c] === 1'b1) continue;  // cut off: its write driver is off
        if (is_stuck[a][c]) mem[a][c] = stuck_bit[a][c];
        else mem[a][c] = (kill[c] === 1'b0 && restored(c, "write")) ? cols[c] : 1'bx;
      end
    end else begin
      #(t_wl_sae_ns);
      for (int c = 0; c < NCOL; c++)
        if (kill[c] === 1'b1) word[c] = 1'bx;  // never selected: its sense amplifier reads a dead column
        else if (is_stuck[a][c]) word[c] = stuck_bit[a][c];
        else word[c] = restored(c, "read") ? mem[a][c] : 1'bx;
      #(t_sae_q_ns);
      Q = from_columns(word);
    end
  endtask

  always @(posedge CLK or negedge RST_N) begin
    if (!RST_N) cs_d <= 1'b0;
    else begin
      // the delays are the table's: say so once if the supplies are not the table's
      if (!warned && (vdd_v - VDD > 0.005 || VDD - vdd_v > 0.005 || vdda_v - VDDA > 0.005 || VDDA - vdda_v > 0.005)) begin
        warned = 1;
        $warning("lirsam model: supplies VDD %.3f V, VDDA %.3f V, but the table was taken at %.3f V, %.3f V: its delays are used as they are",
                 VDD, VDDA, vdd_v, vdda_v);
      end
      if ((CE & CS & cs_d & arm) === 1'b1) begin
        if ((^{WE, A, REP_EN, REP_COL}) === 1'bx || (WE === 1'b1 && (^D) === 1'bx)) begin  // (Icarus 13's $isunknown misreads a concatenation)
          errors++;
          $error("lirsam model: unknown WE, A, REP_EN, REP_COL or D in an access at %.3f ns", $realtime);
        end
        fork
          access(WE, A, D);
        join_none
      end else if ((CE & CS & cs_d & arm) === 1'bx && CS !== 1'b0) begin
        errors++;
        $error("lirsam model: unknown control input (CE %b CS %b) at %.3f ns", CE, CS, $realtime);
      end
      cs_d <= CS;
    end
  end

  // ---- time 0 --------------------------------------------------------------------------------
  initial begin
    Q = 16'h0000;
    foreach (mem[w]) mem[w] = {NCOL{1'bx}};
    read_params();
    read_vret();
    read_die();
    foreach (noted[c]) noted[c] = 0;
    for (int c = 0; c < NCOL; c++) begin
      vm_v0[c] = VDDA;  // power-up: VM at the supply
      vm_end[c] = VDDA;
      vm_tau_ns[c] = tau_restore_ns;
    end
    vm_t0 = 0.0;
    loaded = 1;
    #0 vm_new_segment();
  end

  final if (errors) $display("lirsam model: %0d errors", errors);

endmodule

// lirsam: real-number model of the Lirsam macro (256 bits, 16 words x 16 bits, local DC level
// control of the array supply VM). The sequencer is the RTL itself (rtl/seq.sv, unchanged); the
// analog part (VM, the cells' retention, the read and write paths) is modelled here in real numbers.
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
// Per-die retention voltages: +vret=FILE, 256 lines "row col volts" (row = word, col = bit),
// each cell exactly once; without it every cell has vret_v.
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
// - A cell whose VM falls below its retention voltage loses its bit: it reads X until written.
//   A tester comparing Q with !== sees it as a fail.
// - An access at edge k is carried out only if CE(k) = CS(k) = CS(k-1) = 1 and ARM = 1 (ARM: the
//   sequencer's permission, as it was before the edge); otherwise the array and Q are unchanged.
//   RST_N low clears CS(k-1).
// - A read's Q appears t_clk_wl + t_wl_sae + t_sae_q after CLK rises; the word is taken when
//   SAE rises. Q holds between reads; it starts at 0 (a model convention: the transistors'
//   output latch powers up in either state).
// - A write takes place when the word line rises. It needs VM restored: VDDA - VM <= 30 mV, or
//   the model reports an error ($error, counted in `errors`) and the word's cells become X. A read
//   at an unrestored VM is reported the same way and reads X. An unknown control input at an
//   edge where the macro is selected is reported too.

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
    output logic [15:0] Q,
    output logic        RDY
);

  localparam real VM_RESTORED_V = 0.030;  // VDDA - VM allowed at a write (the vm_restore row's bar)
  localparam real NS_PER_MS = 1.0e6;

  // ---- the sequencer, unchanged RTL --------------------------------------------------------
  logic       bs_n, pch_en, arm;
  logic [3:1] dcl_n;
  seq u_seq (
      .clk   (CLK),
      .rst_n (RST_N),
      .cs    (CS),
      .lvl   (LVL),
      .bs_n  (bs_n),
      .dcl_n (dcl_n),
      .pch_en(pch_en),
      .arm   (arm),
      .rdy   (RDY)
  );

  // ---- parameter table ---------------------------------------------------------------------
  real t_clk_wl_ns, t_wl_sae_ns, t_sae_q_ns, tau_restore_ns, tau_fall_ns, tau_fall_lvl_ns[1:3];
  real vm_lvl_v[1:3], vret_v, vdd_v, vdda_v;
  real vret[0:15][0:15];  // per cell: [word][bit]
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
    bit seen[0:15][0:15];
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
      if (n != 3 || r < 0 || r > 15 || c < 0 || c > 15)
        $fatal(1, "lirsam model: %s line %0d is not \"row col volts\" (row, col 0..15): %s", file, lineno, line);
      if (seen[r][c]) $fatal(1, "lirsam model: %s line %0d: cell %0d %0d given twice", file, lineno, r, c);
      seen[r][c] = 1;
      vret[r][c] = v;
      count++;
    end
    $fclose(fd);
    if (count != 256) $fatal(1, "lirsam model: %s gives %0d cells, not 256", file, count);
  endtask

  // ---- VM: piecewise exponential, recomputed only at events ---------------------------------
  real  vm_v0, vm_end, vm_tau_ns;  // VM(t) = vm_end + (vm_v0 - vm_end) exp(-(t - vm_t0) / vm_tau_ns)
  real  vm_t0;
  event vm_segment;  // a new segment starts: loss times change

  function automatic real vm_now();
    return vm_end + (vm_v0 - vm_end) * $exp(-($realtime - vm_t0) / vm_tau_ns);
  endfunction

  // a new segment from VM's present value whenever the headers or VDDA change
  task automatic vm_new_segment();
    vm_v0 = vm_now();
    vm_t0 = $realtime;
    if (bs_n === 1'b0) begin
      vm_end = VDDA;  // Q1 on: restore to VDDA
      vm_tau_ns = tau_restore_ns;
    end else begin
      vm_end = 0.0;  // every path off: VM leaks to VSS
      vm_tau_ns = tau_fall_ns;
      for (int k = 1; k <= 3; k++)
        if (dcl_n[k] === 1'b0) begin
          vm_end = vm_lvl_v[k] + (VDDA - vdda_v);
          vm_tau_ns = tau_fall_lvl_ns[k];
        end
    end
    ->vm_segment;
  endtask

  always @(bs_n, dcl_n, VDDA) if (loaded) vm_new_segment();

  // ---- the array -----------------------------------------------------------------------------
  logic [15:0] mem[0:15];  // X: never written, or lost

  // time at which VM falls through V in the present segment; -1 if it never does
  function automatic real t_cross(input real v);
    if (!(vm_end < v)) return -1.0;
    if (vm_v0 <= v) return $realtime;  // already below
    return vm_t0 + vm_tau_ns * $ln((vm_v0 - vm_end) / (v - vm_end));
  endfunction

  // earliest loss among the cells that hold a bit; -1 if none falls
  function automatic real next_loss();
    real t, tmin = -1.0;
    foreach (mem[w]) for (int b = 0; b < 16; b++) if (mem[w][b] !== 1'bx) begin
      t = t_cross(vret[w][b]);
      if (t >= 0 && (tmin < 0 || t < tmin)) tmin = t;
    end
    return tmin;
  endfunction

  task automatic lose_due();
    real t;
    foreach (mem[w]) for (int b = 0; b < 16; b++) if (mem[w][b] !== 1'bx) begin
      t = t_cross(vret[w][b]);
      if (t >= 0 && t <= $realtime + 0.001) mem[w][b] = 1'bx;  // within the 1 ps time step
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

  function automatic bit restored(input string what);
    if (VDDA - vm_now() <= VM_RESTORED_V) return 1;
    errors++;
    $error("lirsam model: %s at %.3f ns with VM %.4f V, %.1f mV below VDDA (needs <= 30 mV)", what,
           $realtime, vm_now(), (VDDA - vm_now()) * 1e3);
    return 0;
  endfunction

  // one access, started at CLK's rise: the word line at t_clk_wl, SAE t_wl_sae later, Q t_sae_q later
  task automatic access(input logic we, input logic [3:0] a, input logic [15:0] d);
    logic [15:0] word;
    #(t_clk_wl_ns);
    if (we) begin
      mem[a] = restored("write") ? d : 16'bx;
    end else begin
      #(t_wl_sae_ns);
      word = restored("read") ? mem[a] : 16'bx;
      #(t_sae_q_ns);
      Q = word;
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
        if ((^{WE, A}) === 1'bx || (WE === 1'b1 && (^D) === 1'bx)) begin  // (Icarus 13's $isunknown misreads a concatenation)
          errors++;
          $error("lirsam model: unknown WE, A or D in an access at %.3f ns", $realtime);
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
    foreach (mem[w]) mem[w] = 16'bx;
    read_params();
    read_vret();
    vm_v0 = VDDA;  // power-up: VM at the supply
    vm_end = VDDA;
    vm_t0 = 0.0;
    vm_tau_ns = tau_restore_ns;
    loaded = 1;
    #0 vm_new_segment();
  end

  final if (errors) $display("lirsam model: %0d errors", errors);

endmodule

// model_tb: the model's own read bench (Icarus), with the transistor read deck's clock and input
// timing: CLK 4 ns (250 MHz), 50% duty, its first rise at 2 ns; the inputs of cycle k change at
// CLK's fall before edge k (architecture's bench conditions: they settle 2 ns before the rise).
//
// Sequence, as the whole-macro decks (lirsam.macro, phase A): reset with CS low and WE high, reset
// with CS high, a write request at the first edge after reset (must be refused), two idle selected
// cycles; then the checkerboard written and read, its inverse written and read, every word; then,
// if +wait_ms=T is given (T > 0), standby at level +lvl=L (default 2) for T ms with the clock
// stopped, a wake edge with a write request (refused), and every word of the inverse read again.
//
// Prints (one "name = number" a line):
//   access_ns   CLK rising to the last change of Q, slowest over every read (Q changes every bit on
//               every read here)
//   errors      bits read wrong (X included) over every read of the first part, and the refused
//               requests that changed the array or Q
//   reads       reads judged
//   lost_bits   bits read wrong after the standby (only with +wait_ms)
//   vm_stby_v   VM just before the wake edge (only with +wait_ms)
//   model_errors  the model's own reports (writes or reads at an unrestored VM, unknown inputs)
// Plusargs: +params=FILE (+vret=FILE, +die=FILE) for the model; +vdd=V (default 1.2; VDDA = VDD);
// +rep=K (0..15): REP_EN high with REP_COL = K, column K replaced by the spare (default REP_EN low).

`timescale 1ns / 1ps

module model_tb;

  localparam real TCK = 4.0;
  localparam real T_FIRST = 2.0;  // first rising edge

  real vdd = 1.2;
  logic clk = 1'b0, rst_n = 1'b0, cs = 1'b0, ce = 1'b0, we = 1'b1;
  logic [1:0] lvl = 2'd2;
  logic [3:0] a = 4'd0;
  logic [15:0] d = 16'd0;
  logic rep_en = 1'b0;
  logic [3:0] rep_col = 4'd0;
  int rep = -1;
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

  // checkerboard word w: bit c = (w + c) mod 2, so even words 0xAAAA, odd words 0x5555
  function automatic logic [15:0] cb(input int w, input bit inverse);
    return ((w % 2) ? 16'h5555 : 16'hAAAA) ^ (inverse ? 16'hFFFF : 16'h0000);
  endfunction

  real t_edge, t_q = -1.0, access_max = 0.0;
  int errors = 0, reads = 0, lost = 0;
  always @(q) t_q = $realtime;

  // one cycle: inputs change at CLK's fall (half a period before the rise), CLK rises, stays high
  // half a period, falls
  task automatic cycle(input logic r, input logic s, input logic e, input logic w, input int adr,
                       input logic [15:0] dat);
    rst_n = r;
    cs = s;
    ce = e;
    we = w;
    a = adr[3:0];
    d = dat;
    #(TCK / 2);
    clk = 1'b1;
    t_edge = $realtime;
    #(TCK / 2);
    clk = 1'b0;
  endtask

  // a read cycle; Q is judged at the next rising edge (one period later)
  task automatic read(input int adr, input logic [15:0] expect_q, inout int wrong);
    cycle(1, 1, 1, 0, adr, 16'h0);
    #(TCK / 2);
    for (int b = 0; b < 16; b++) if (q[b] !== expect_q[b]) wrong++;  // X and Z count as wrong
    reads++;
    if (t_q >= t_edge && t_q - t_edge > access_max) access_max = t_q - t_edge;
    #(-TCK / 2);
  endtask

  real wait_ms = 0.0, vm_stby;
  int level = 2;
  logic [15:0] q_before;

  initial begin
    void'($value$plusargs("vdd=%f", vdd));
    void'($value$plusargs("wait_ms=%f", wait_ms));
    void'($value$plusargs("lvl=%d", level));
    if ($value$plusargs("rep=%d", rep)) begin
      if (rep < 0 || rep > 15) $fatal(1, "model_tb: +rep=%0d: a column 0..15", rep);
      rep_en = 1'b1;
      rep_col = rep[3:0];
    end
    lvl = level[1:0];
    #(T_FIRST - TCK / 2);
    // reset (WE high, CS low), reset with CS high, refused write, two idle cycles
    cycle(0, 0, 0, 1, 0, 16'h0);
    cycle(0, 1, 0, 0, 0, 16'h0);
    q_before = q;
    cycle(1, 1, 1, 1, 0, 16'h1234);
    cycle(1, 1, 0, 0, 0, 16'h0);
    cycle(1, 1, 0, 0, 0, 16'h0);
    if (dut.mem[0] !== 17'bx || q !== q_before) begin
      errors++;
      $display("# the write request at the first edge after reset was carried out");
    end
    for (int w = 0; w < 16; w++) cycle(1, 1, 1, 1, w, cb(w, 0));
    for (int w = 0; w < 16; w++) read(w, cb(w, 0), errors);
    for (int w = 0; w < 16; w++) cycle(1, 1, 1, 1, w, cb(w, 1));
    for (int w = 0; w < 16; w++) read(w, cb(w, 1), errors);
    cycle(1, 1, 0, 0, 0, 16'h0);
    $display("reads = %0d", reads);
    $display("errors = %0d", errors);
    $display("access_ns = %.4f", access_max);
    if (wait_ms > 0) begin
      // standby: CS low for three edges (the sequencer enters STBY), clock stopped for the wait
      repeat (3) cycle(1, 0, 0, 0, 0, 16'h0);
      #(wait_ms * 1.0e6);
      vm_stby = dut.vm_now();
      // wake edge with a write request (refused: CS(k-1) = 0), then every word read
      q_before = q;
      cycle(1, 1, 1, 1, 5, 16'h0);
      if (q !== q_before) errors++;
      for (int w = 0; w < 16; w++) read(w, cb(w, 1), lost);
      cycle(1, 1, 0, 0, 0, 16'h0);
      $display("vm_stby_v = %.4f", vm_stby);
      $display("lost_bits = %0d", lost);
    end
    $display("model_errors = %0d", dut.errors);
    $finish;
  end

endmodule

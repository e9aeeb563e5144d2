// seq: Lirsam's mode sequencer. It decides, one clock cycle at a time, whether the array
// supply VM sits at VDDA (header Q1 on) or is lowered through one diode path, and whether the
// periphery may precharge and fire word lines. Edges inside a cycle are the transistor
// control block's business; this block only grants permissions, one cycle ahead.
//
// Every mode output (all but the repair decode, kill and sh, below) is a flop output, so the
// analog side sees each change once, just after a rising CLK edge, and no combinational glitch
// can reach a header gate or ARM.
//
// Output meaning (all active levels as the header bank and ctrl expect them):
//   bs_n       low: Q1 on, VM at VDDA (access, or full-level retention at lvl 0)
//   dcl_n[k]   low: the path through k diodes is on (standby level k)
//   pch_en     high: bitlines precharged; low in standby so they float and stop leaking
//   arm        high: ctrl may fire word lines and sense; a steady permission, not a timing edge
//   rdy        cs of the last edge: a request at the next edge is carried out
//   kill[i]    high: column i is cut off (its header slice, precharge and write driver)
//   sh[i]      high: column i stores bit i-1 of a word (shift repair), low: bit i
//
// Reset: rst_n low forces the safe state at once (VM at VDDA, precharge on, nothing armed),
// since at power-up the clock may not run yet. Its release is taken through two flops, so
// every flop leaves reset on the same clean edge however rst_n rises against CLK; the edge
// that ends reset changes no output, and the machine follows the mode table from the next
// edge on (the third rising edge after rst_n rises). With cs held high through reset, arm
// and rdy therefore rise one whole cycle after reset ends, never on the releasing edge.
//
// Repair decode (the spare column, col 16): kill[i] high cuts column i's header slice off VDDA
// (and its precharge and write driver); sh[i] high makes column i take bit i-1 of a word:
//   kill[i] = rep_en ? (i == rep_col) : (i == 16)     sh[i] = rep_en && (i > rep_col)
// so with rep_en = 1 bit j sits in column j for j < rep_col and in column j + 1 for j >= rep_col,
// and column rep_col is cut off; with rep_en = 0 the spare alone is cut off and no column shifts.
// rep_en and rep_col are static pins (set by the trim, a fuse word in production), so kill and
// sh are the one exception to the flop rule above: plain gates on those pins, with no clock and
// no reset. They follow the pins from power-up on, before any clock edge, and hold through reset
// (a reset changes no column's supply, so the spare keeps its data; exactly one kill is high
// whenever the pins are at valid levels). The pins move only while the macro's data is not
// needed (the trim rewrites it after a repair); for a gate delay after such a change a kill or
// sh may glitch. Every kill drives VDDA-side gates (the cut-off PMOS of a header slice) from VDD
// with no level shifter: VDD = VDDA at every corner of the specification (1.08-1.32 V, the two
// supplies alike), so a high kill turns that PMOS fully off. A macro with a lower VDD would need
// level shifters there.

`timescale 1ns / 1ps

module seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cs,
    input  logic [1:0] lvl,
    output logic       bs_n,
    output logic [3:1] dcl_n,
    output logic       pch_en,
    output logic       arm,
    output logic       rdy,
    // repair: static pins, decoded by plain gates (header comment)
    input  logic       rep_en,
    input  logic [3:0] rep_col,
    output logic [16:0] kill,
    output logic [16:1] sh
);

  // WAKE and ACTIVE drive the same outputs; WAKE is kept apart because it is the cycle in
  // which VM is still restoring, which ctrl enforces from its own cs flops. The encoding
  // leaves 2'b11 unused: it falls back to standby, the state that holds data either way.
  typedef enum logic [1:0] {
    STBY   = 2'b00,
    WAKE   = 2'b01,
    ACTIVE = 2'b10
  } state_t;

  state_t     state, state_d;
  logic [1:0] rst_sync;
  logic       rst_int_n;

  // Reset synchroniser: asynchronous assert, release two edges later (metastability guard).
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};
  end
  assign rst_int_n = rst_sync[1];

  // Mode table: only cs moves the machine; lvl only chooses the standby path.
  always_comb begin
    state_d = STBY;
    if (cs) begin
      case (state)
        STBY:    state_d = WAKE;
        WAKE:    state_d = ACTIVE;
        ACTIVE:  state_d = ACTIVE;
        default: state_d = STBY;
      endcase
    end
  end

  // Outputs are decoded from the next state and registered with it. In standby exactly one
  // of Q1 and the three diode paths is on; lvl 0 keeps Q1 (full-level retention). Selected
  // states turn every diode path off in the same edge that turns Q1 on, and lvl is ignored
  // there, so a level change while selected never opens a diode path beside Q1.
  logic       sel_d;
  logic       bs_n_d;
  logic [3:1] dcl_n_d;

  always_comb begin
    sel_d   = (state_d != STBY);
    bs_n_d  = !sel_d && (lvl != 2'd0);
    dcl_n_d = 3'b111;
    if (!sel_d) begin
      case (lvl)
        2'd1:    dcl_n_d = 3'b110;
        2'd2:    dcl_n_d = 3'b101;
        2'd3:    dcl_n_d = 3'b011;
        default: dcl_n_d = 3'b111;
      endcase
    end
  end

  // Repair decode: gates on the static pins only (no flop, no reset: header comment).
  always_comb begin
    for (int i = 0; i <= 16; i++) kill[i] = rep_en ? (i == int'(rep_col)) : (i == 16);
    for (int i = 1; i <= 16; i++) sh[i] = rep_en && (i > int'(rep_col));
  end

  always_ff @(posedge clk or negedge rst_int_n) begin
    if (!rst_int_n) begin
      state  <= STBY;
      bs_n   <= 1'b0;
      dcl_n  <= 3'b111;
      pch_en <= 1'b1;
      arm    <= 1'b0;
      rdy    <= 1'b0;
    end else begin
      state  <= state_d;
      bs_n   <= bs_n_d;
      dcl_n  <= dcl_n_d;
      pch_en <= sel_d;
      arm    <= sel_d;
      rdy    <= cs;
    end
  end

endmodule

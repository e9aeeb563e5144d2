* dout: output latch and Q driver for output bit j of Lirsam, with the repair's choice of column.
* Ports: OUT0 OUTB0 OUT1 OUTB1 SH Q VDD VSS. OUT0/OUTB0 come from column j's sense amplifier,
* OUT1/OUTB1 from column j + 1's; SH (static, the repair decode's SH(j+1)) low takes column j, high
* column j + 1. The chosen OUT high sets Q = 1, OUTB high sets Q = 0, both low hold (the sense
* amplifier resets both to 0 between reads). Q drives 20 fF.
* The choice is a transmission gate on each input ahead of the latch's NMOS gates (sizes below);
* select devices in series under the set/reset devices (two shared 4.8 um NMOS) gained 9 ps at
* ss for far more device; a NAND-NAND choice was 0.02 ns slower (design notes).
* A set-reset latch of two cross-coupled inverters (Y, YB) written by NMOS pull-downs, as an SRAM
* cell is: OUT pulls YB low, OUTB pulls Y low. The inputs see NMOS gates only (1.2 um), which
* keeps the sense amplifier's outputs fast, and YB rises through one PMOS, not through the series
* pair of a NOR latch (a first cut with NOR2 gates took 0.48 ns from OUTB to Q at ss).
* benches/blocks/sa.sp at ss, -20 C, 90 mV in: Q within 10% of VDD 0.40 ns (rise) and 0.44 ns
* (fall) after the winning output crosses VDD/2 (0.33 / 0.37 without the choice).
* Set: OUT -> YB falls -> Q rises; reset: OUTB -> Y falls -> YB rises -> Q falls.
* The losing sense-amplifier output rises up to 0.3-0.6 V before the latch settles (its common
* mode phase): the write ratio below keeps that from moving Q (benches/blocks/sa.sp, qdip_mv).
.subckt dout OUT0 OUTB0 OUT1 OUTB1 SH Q VDD VSS
* SHB = not SH, minimum size (static)
XPS SHB SH VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.072p as=0.072p pd=1.08u ps=1.08u
XNS SHB SH VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.036p as=0.036p pd=0.78u ps=0.78u
* OUT = SH ? OUT1 : OUT0 and OUTB likewise: NMOS 0.15, PMOS 0.6 (first cut 0.6/0.6). At ss,
* -20 C both devices of a gate are weak near mid-rail, so the set device's gate lags the output
* there whatever the size, while every junction here loads the sense amplifier's output (each
* output reaches two gates: this latch's and its neighbour's). sa block bench, ss, 90 mV in, SAE
* to Q: 0.476 / 0.515 ns (set / reset) with no choice; 0.599 / 0.644 at 0.6/0.6; 0.557 / 0.597
* here, the best of the sizes tried (`signoff sim signoff/lirsam.toml sa --corner ss`, commit
* ac1935d, 2026-12-26; design notes, "Repair's devices on their block benches"). Listed miss: the
* bench's 10 mV reads at ss now leave Q wrong (signoff/pending: crossings-sa-10mv)
XS0N OUT SHB OUT0 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.036p as=0.036p pd=0.78u ps=0.78u
XS0P OUT SH OUT0 VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.144p as=0.144p pd=1.68u ps=1.68u
XS1N OUT SH OUT1 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.036p as=0.036p pd=0.78u ps=0.78u
XS1P OUT SHB OUT1 VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.144p as=0.144p pd=1.68u ps=1.68u
XR0N OUTB SHB OUTB0 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.036p as=0.036p pd=0.78u ps=0.78u
XR0P OUTB SH OUTB0 VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.144p as=0.144p pd=1.68u ps=1.68u
XR1N OUTB SH OUTB1 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.036p as=0.036p pd=0.78u ps=0.78u
XR1P OUTB SHB OUTB1 VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.144p as=0.144p pd=1.68u ps=1.68u
* latch inverter YB = not Y: PMOS 0.8 against the set device 1.2 (pull-up/pull-down ratio 0.67,
* and PMOS carry about half the current a um), so OUT at VDD writes it; a 0.6 V glitch does not
XA2 YB Y VDD VDD sg13_lv_pmos w=0.8u l=0.13u ad=0.192p as=0.192p pd=2.08u ps=2.08u
XA4 YB Y VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.072p as=0.072p pd=1.08u ps=1.08u
* set device
XA3 YB OUT VSS VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.288p as=0.288p pd=2.88u ps=2.88u
* latch inverter Y = not YB, lighter: it only has to pull Y up after a set
XB2 Y YB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.144p as=0.144p pd=1.68u ps=1.68u
XB4 Y YB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.072p as=0.072p pd=1.08u ps=1.08u
* reset device
XB3 Y OUTB VSS VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.288p as=0.288p pd=2.88u ps=2.88u
* Q driver into 20 fF: PMOS 1.5 / NMOS 0.9 for near-equal edges at ss (first cut 2.5/1.5). Every
* read moves YB, Y and Q of each bit that changes: the driver's gates on YB and drains on Q were
* about 6 fF a bit, 0.14 pJ a read of 16 changing bits at tt (design review R9); the slower Q edge
* costs access time, which has 1.7 ns to spare at ss (read bench)
XPQ Q YB VDD VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.36p as=0.36p pd=3.48u ps=3.48u
XNQ Q YB VSS VSS sg13_lv_nmos w=0.9u l=0.13u ad=0.216p as=0.216p pd=2.48u ps=2.48u
.ends dout

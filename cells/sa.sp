* sa: double-tail latch sense amplifier for one column of Lirsam (after Schinkel et al., ISSCC 2007).
* Ports: BL BLB SAE KILL OUT OUTB VDD VSS. The bitlines reach gates only. SAE low: reset, DI = DIB =
* VDD, which holds OUT = OUTB = 0 through XS1/XS2; the latch's own tail is off. SAE high: the input
* stage discharges DI/DIB at rates set by V(BL) - V(BLB); the side whose DI falls first releases its
* output, which the latch then drives to VDD: OUT if V(BL) > V(BLB) (the cell read a 1), else OUTB.
* No static current in either phase. Two tails let the input stage integrate with a small current
* (gain, hence low offset) while the latch regenerates with its own large one.
* KILL (static, the column's cut-off from the repair decode, on VDD; 0 V in a live column) high
* keeps SAEB at VDD and so the latch tail off: the sa then draws only leakage from VDD whatever its
* bitlines do. A cut-off column's bitlines float down below the input pair's threshold, where DI
* and DIB stay at VDD and XS1/XS2 hold both outputs low for as long as SAE is high; a latch tail
* that turned on there would conduct into them.
* Offset sigma over 50 dies (benches/saoffset.sp, `signoff sim signoff/lirsam.toml saoffset --corner X
* --samples 50`, commit 64cf25f, XKN then 8.4 um): 8.68 / 9.15 / 9.83 / 8.73 / 9.21 mV at tt / ss /
* ff / sf / fs (first cut, 4 um pair: 7.7 / 7.9 / 9.2 / 7.7 / 8.3). SAE through VDD/2 to the winning
* output through VDD/2, dout and 20 fF on Q as load (benches/blocks/sa.sp, `signoff sim
* signoff/lirsam.toml sa --corner X`, commit 01514ba): 0.170 / 0.176 ns at ss, 1.08 V, -20 C with
* +90 / -90 mV in, 0.269-0.281 ns with 10 mV in (the winning output then short of 90% of VDD within
* SAE's 0.45 ns: signoff/pending, crossings-sa-10mv); at tt 0.118 / 0.116 ns and 0.162-0.167 ns.
* Energy from VDD over a 4 ns cycle with SAE high 1.2 ns, tt (benches/blocks/sacut.sp, `signoff sim
* signoff/lirsam.toml sacut --corner tt`, commit 01514ba): a read (BL = VDDA, BLB = 0.3 V) 0.058 pJ.
* KILL high: 0.0014 pJ with both bitlines at 0.2 V, 0.002-0.003 with them at 0.15 and 0.25 V (either
* way round) or floating from 0.3 V, 0.022 at 0.6 V and 0.033 at VDDA (DI and DIB discharged and
* reset), and 0.03-0.06 uA while SAE is high (0.02-0.17 uA at the five corners: `--corner
* ss,ff,sf,fs`). KILL low with both bitlines at 0.2 V: 0.349 pJ, 235 uA.
.subckt sa BL BLB SAE KILL OUT OUTB VDD VSS
* input stage. Tail L 0.2 and W 0.8: a small current keeps the pair's overdrive low at a common
* mode near VDDA (gain 2 dVcm/Vov of the DI discharge), which divides the latch's mismatch
XT1 S SAE VSS VSS sg13_lv_nmos w=0.8u l=0.2u ad=0.192p as=0.192p pd=2.08u ps=2.08u
* input pair: area 0.6 um2 each (Pelgrom 3.9 mV um: 5.0 mV a device); wide for a low overdrive.
* 3 um, not the first cut's 4: the pair's drain and source charge was a large part of the read
* energy (design review R9), and the split at SAE is now about 1 V (offset: see saoffset)
XM1 DI BL S VSS sg13_lv_nmos w=3u l=0.2u ad=0.72p as=0.72p pd=6.48u ps=6.48u
XM2 DIB BLB S VSS sg13_lv_nmos w=3u l=0.2u ad=0.72p as=0.72p pd=6.48u ps=6.48u
* reset of DI/DIB to VDD: W 0.6, since at 0.3 the last decision still showed as 3-6 mV between
* DI and DIB after 0.7 ns of reset at ss (an offset that follows the previous read); 0.3-2 mV now
XR1 DI SAE VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.144p as=0.144p pd=1.68u ps=1.68u
XR2 DIB SAE VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.144p as=0.144p pd=1.68u ps=1.68u
* SAEB for the latch tail: a fast inverter, as the latch must start while XS1/XS2 still conduct;
* 1.4/0.7 (first cut 2/1): its gates are half of SAE's load, which is driven 17 times a read.
* XIN's source NK reaches VSS through the cut-off's XKN (below)
XIP SAEB SAE VDD VDD sg13_lv_pmos w=1.4u l=0.13u ad=0.336p as=0.336p pd=3.68u ps=3.68u
XIN SAEB SAE NK VSS sg13_lv_nmos w=0.7u l=0.13u ad=0.168p as=0.168p pd=1.88u ps=1.88u
* latch tail: off in reset (no path from VDD to the held-low outputs)
XT2 T SAEB VDD VDD sg13_lv_pmos w=3u l=0.13u ad=0.72p as=0.72p pd=6.48u ps=6.48u
* latch PMOS: they set the offset left after the input stage, so L 0.2 and W 2 (area 0.4 um2)
XP1 OUT OUTB T VDD sg13_lv_pmos w=2u l=0.2u ad=0.48p as=0.48p pd=4.48u ps=4.48u
XP2 OUTB OUT T VDD sg13_lv_pmos w=2u l=0.2u ad=0.48p as=0.48p pd=4.48u ps=4.48u
* latch NMOS: off until an output has risen, so they matter little; small to load the outputs little
XN1 OUT OUTB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.144p as=0.144p pd=1.68u ps=1.68u
XN2 OUTB OUT VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.144p as=0.144p pd=1.68u ps=1.68u
* output release switches, gates on DI/DIB: hold the outputs at 0 in reset; W 1.5 gives the
* DI/DIB difference a strong say against the latch PMOS mismatch
XS1 OUT DI VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.36p as=0.36p pd=3.48u ps=3.48u
XS2 OUTB DIB VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.36p as=0.36p pd=3.48u ps=3.48u
* cut-off (KILL high). Last in the subcircuit: the kit draws each device's mismatch in netlist
* order, so the devices above keep the dies of saoffset's fixed-seed run.
* XKN, gate KILLB (static): opens the SAEB inverter's pull-down, so SAEB stays at VDD. 2.8/0.13,
* four times XIN, in series under it: SAEB's fall, which starts the latch, slows a little (SAE to
* the winning output at ss, sa bench: 0.170 / 0.176 ns at +90 / -90 mV, commit 01514ba; 0.164 /
* 0.167 at 5.6 um and 0.162 / 0.164 at 8.4 um, commit 64cf25f with XKN's width changed), and its gate, on in every live column at all times, leaks little
* (current from VDD of one sa with SAE and KILL low, bitlines at 0.1 V, a hand DC run on the kit's
* corner library, 2026-12-27: 0.27 nA at tt without the cut-off, 0.37 nA
* with XKN 2.8 um, 0.58 nA with 8.4 um; at ff, 85 C 13.0, 14.5 and 16.6 nA)
XKN NK KILLB VSS VSS sg13_lv_nmos w=2.8u l=0.13u ad=0.672p as=0.672p pd=6.08u ps=6.08u
* XKP: holds SAEB at VDD in a cut-off column, against leakage only; minimum, since in a live column
* (off) its drain is a load on SAEB
XKP SAEB KILLB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.036p as=0.036p pd=0.78u ps=0.78u
* KILLB = not KILL: minimum size (static)
XKIP KILLB KILL VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.072p as=0.072p pd=1.08u ps=1.08u
XKIN KILLB KILL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.036p as=0.036p pd=0.78u ps=0.78u
.ends sa

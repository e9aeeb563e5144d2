* drive: output resistance of the kit's sg13g2_buf_4 and of the routed sequencer's output cells
* (design review R18), high and low, at the corner signoff gives. The whole-macro benches put these
* in series with their sources: buf_4 on every input pin, the output cells on the sequencer's
* outputs (the d_cosim bridges are ideal sources).
* Method: each cell's inputs are held at a rail (the state that turns its output high, or low),
* and its output is forced by a source that ramps 0 -> VDD in 200 ns (10-210 ns: quasi-static, the
* output's own capacitance draws under 0.1% of the current). R rise is the mean of
* (VDD - V) / I while the forced output runs 0 -> VDD/2 (the pull-up's drop from VDD to VDD/2, as in
* a rising edge to its mid point); R fall the mean of V / I while it runs VDD/2 -> VDD (the
* pull-down's drop from VDD to VDD/2). For a gate with a stack, the weakest single path is on
* (one NMOS of a NOR, the series PMOS and NMOS of an a21oi with one of its A inputs on).
* Output cells: read from the routed netlist of `signoff sim signoff/lirsam.toml seqflow` on the
* flow of commit 91db34a (results/.../6_final.v, 2026-12-26; 93 cells): each
* cell below names the outputs it drives there. A later flow run may size them differently: read
* them again from its netlist.
* Prints: NAME_r_rise_ohm and NAME_r_fall_ohm for each cell.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

VDD vdd 0 {vdd}
* the forced outputs follow nx (0 -> 1) times VDD
VX nx 0 PWL(0 0 10n 0 210n 1)
* the flops' clock: one rising edge at 2 ns loads D = 1 into the high instance
VCK ck 0 PWL(0 0 2n 0 2.1n {vdd})

* sg13g2_buf_4: the kit's buffer that drives the macro's input pins in the benches
Xbuf4h oh_buf4 vdd vdd 0 sg13g2_buf_4
Xbuf4l ol_buf4 0 vdd 0 sg13g2_buf_4
Eh_buf4 oh_buf4 0 nx 0 {vdd}
El_buf4 ol_buf4 0 nx 0 {vdd}
* sg13g2_dfrbpq_1: Q of arm, bs_n (the flops' output inverter: 0.74/1.12 um)
Xdfrbpq1h oh_dfrbpq1 ck vdd vdd vdd 0 sg13g2_dfrbpq_1
Xdfrbpq1l ol_dfrbpq1 ck vdd 0 vdd 0 sg13g2_dfrbpq_1
Eh_dfrbpq1 oh_dfrbpq1 0 nx 0 {vdd}
El_dfrbpq1 ol_dfrbpq1 0 nx 0 {vdd}
* sg13g2_dfrbpq_2: Q of rdy (output inverter 1.48/2.24 um)
Xdfrbpq2h oh_dfrbpq2 ck vdd vdd vdd 0 sg13g2_dfrbpq_2
Xdfrbpq2l ol_dfrbpq2 ck vdd 0 vdd 0 sg13g2_dfrbpq_2
Eh_dfrbpq2 oh_dfrbpq2 0 nx 0 {vdd}
El_dfrbpq2 ol_dfrbpq2 0 nx 0 {vdd}
* sg13g2_inv_2: dcl_n[1], dcl_n[2], pch_en (after a flop that resets high)
Xinv2h oh_inv2 0 vdd 0 sg13g2_inv_2
Xinv2l ol_inv2 vdd vdd 0 sg13g2_inv_2
Eh_inv2 oh_inv2 0 nx 0 {vdd}
El_inv2 ol_inv2 0 nx 0 {vdd}
* sg13g2_inv_4: dcl_n[3]
Xinv4h oh_inv4 0 vdd 0 sg13g2_inv_4
Xinv4l ol_inv4 vdd vdd 0 sg13g2_inv_4
Eh_inv4 oh_inv4 0 nx 0 {vdd}
El_inv4 ol_inv4 0 nx 0 {vdd}
* sg13g2_nor2_1: kill[4..15], sh[4], sh[12]
Xnor21h oh_nor21 0 0 vdd 0 sg13g2_nor2_1
Xnor21l ol_nor21 vdd 0 vdd 0 sg13g2_nor2_1
Eh_nor21 oh_nor21 0 nx 0 {vdd}
El_nor21 ol_nor21 0 nx 0 {vdd}
* sg13g2_nor3_1: kill[2], kill[3], sh[3]
Xnor31h oh_nor31 0 0 0 vdd 0 sg13g2_nor3_1
Xnor31l ol_nor31 vdd 0 0 vdd 0 sg13g2_nor3_1
Eh_nor31 oh_nor31 0 nx 0 {vdd}
El_nor31 ol_nor31 0 nx 0 {vdd}
* sg13g2_nor3_2: kill[0] (and sh[1], the same net), kill[1]
Xnor32h oh_nor32 0 0 0 vdd 0 sg13g2_nor3_2
Xnor32l ol_nor32 vdd 0 0 vdd 0 sg13g2_nor3_2
Eh_nor32 oh_nor32 0 nx 0 {vdd}
El_nor32 ol_nor32 0 nx 0 {vdd}
* sg13g2_nor4_1: sh[2]
Xnor41h oh_nor41 0 0 0 0 vdd 0 sg13g2_nor4_1
Xnor41l ol_nor41 vdd 0 0 0 vdd 0 sg13g2_nor4_1
Eh_nor41 oh_nor41 0 nx 0 {vdd}
El_nor41 ol_nor41 0 nx 0 {vdd}
* sg13g2_inv_1: kill[16], sh[8]
Xinv1h oh_inv1 0 vdd 0 sg13g2_inv_1
Xinv1l ol_inv1 vdd vdd 0 sg13g2_inv_1
Eh_inv1 oh_inv1 0 nx 0 {vdd}
El_inv1 ol_inv1 0 nx 0 {vdd}
* sg13g2_and2_1: sh[9], sh[10], sh[11], sh[14]
Xand21h oh_and21 vdd vdd vdd 0 sg13g2_and2_1
Xand21l ol_and21 0 vdd vdd 0 sg13g2_and2_1
Eh_and21 oh_and21 0 nx 0 {vdd}
El_and21 ol_and21 0 nx 0 {vdd}
* sg13g2_a21oi_1: sh[5], sh[6], sh[7], sh[13], sh[15]
Xa21oi1h oh_a21oi1 0 vdd 0 vdd 0 sg13g2_a21oi_1
Xa21oi1l ol_a21oi1 vdd vdd 0 vdd 0 sg13g2_a21oi_1
Eh_a21oi1 oh_a21oi1 0 nx 0 {vdd}
El_a21oi1 ol_a21oi1 0 nx 0 {vdd}
* sg13g2_buf_1: sh[16]
Xbuf1h oh_buf1 vdd vdd 0 sg13g2_buf_1
Xbuf1l ol_buf1 0 vdd 0 sg13g2_buf_1
Eh_buf1 oh_buf1 0 nx 0 {vdd}
El_buf1 ol_buf1 0 nx 0 {vdd}

.option klu
.csparam vdd={vdd}
.control
set num_threads=1
save all
tran 1n 210n
let rh = (vdd - v(oh_buf4)) / i(eh_buf4)
let rl = v(ol_buf4) / (-i(el_buf4))
meas tran buf4_r_rise_ohm avg rh from=10n to=110n
meas tran buf4_r_fall_ohm avg rl from=110n to=210n
let rh = (vdd - v(oh_dfrbpq1)) / i(eh_dfrbpq1)
let rl = v(ol_dfrbpq1) / (-i(el_dfrbpq1))
meas tran dfrbpq1_r_rise_ohm avg rh from=10n to=110n
meas tran dfrbpq1_r_fall_ohm avg rl from=110n to=210n
let rh = (vdd - v(oh_dfrbpq2)) / i(eh_dfrbpq2)
let rl = v(ol_dfrbpq2) / (-i(el_dfrbpq2))
meas tran dfrbpq2_r_rise_ohm avg rh from=10n to=110n
meas tran dfrbpq2_r_fall_ohm avg rl from=110n to=210n
let rh = (vdd - v(oh_inv2)) / i(eh_inv2)
let rl = v(ol_inv2) / (-i(el_inv2))
meas tran inv2_r_rise_ohm avg rh from=10n to=110n
meas tran inv2_r_fall_ohm avg rl from=110n to=210n
let rh = (vdd - v(oh_inv4)) / i(eh_inv4)
let rl = v(ol_inv4) / (-i(el_inv4))
meas tran inv4_r_rise_ohm avg rh from=10n to=110n
meas tran inv4_r_fall_ohm avg rl from=110n to=210n
let rh = (vdd - v(oh_nor21)) / i(eh_nor21)
let rl = v(ol_nor21) / (-i(el_nor21))
meas tran nor21_r_rise_ohm avg rh from=10n to=110n
meas tran nor21_r_fall_ohm avg rl from=110n to=210n
let rh = (vdd - v(oh_nor31)) / i(eh_nor31)
let rl = v(ol_nor31) / (-i(el_nor31))
meas tran nor31_r_rise_ohm avg rh from=10n to=110n
meas tran nor31_r_fall_ohm avg rl from=110n to=210n
let rh = (vdd - v(oh_nor32)) / i(eh_nor32)
let rl = v(ol_nor32) / (-i(el_nor32))
meas tran nor32_r_rise_ohm avg rh from=10n to=110n
meas tran nor32_r_fall_ohm avg rl from=110n to=210n
let rh = (vdd - v(oh_nor41)) / i(eh_nor41)
let rl = v(ol_nor41) / (-i(el_nor41))
meas tran nor41_r_rise_ohm avg rh from=10n to=110n
meas tran nor41_r_fall_ohm avg rl from=110n to=210n
let rh = (vdd - v(oh_inv1)) / i(eh_inv1)
let rl = v(ol_inv1) / (-i(el_inv1))
meas tran inv1_r_rise_ohm avg rh from=10n to=110n
meas tran inv1_r_fall_ohm avg rl from=110n to=210n
let rh = (vdd - v(oh_and21)) / i(eh_and21)
let rl = v(ol_and21) / (-i(el_and21))
meas tran and21_r_rise_ohm avg rh from=10n to=110n
meas tran and21_r_fall_ohm avg rl from=110n to=210n
let rh = (vdd - v(oh_a21oi1)) / i(eh_a21oi1)
let rl = v(ol_a21oi1) / (-i(el_a21oi1))
meas tran a21oi1_r_rise_ohm avg rh from=10n to=110n
meas tran a21oi1_r_fall_ohm avg rl from=110n to=210n
let rh = (vdd - v(oh_buf1)) / i(eh_buf1)
let rl = v(ol_buf1) / (-i(el_buf1))
meas tran buf1_r_rise_ohm avg rh from=10n to=110n
meas tran buf1_r_fall_ohm avg rl from=110n to=210n
.endc
.end

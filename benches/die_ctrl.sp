* Lirsam die under test, its ctrl: the standby bench's VDDA current of ctrl (its replica cells and the
* replica's precharge) in each state of the die deck (benches/die.sp), in a run of its own.
* ctrl shares nothing with the die deck but ideal sources: VDDA, VSS, its own VDD, and its inputs,
* which are bench sources (CLK, CS, CE low, WE high: its input latches transparent, as the
* whole-macro decks start them; RST_N low; ARM and PCH_EN from the die deck's PCH_N waveform). Its
* outputs drive nothing there. So this run gives the same current as ctrl inside the die deck; one
* Newton solution for both made every operating point of the die deck harder (lirsam.die).
* Used by lirsam/die.py; it fills the @...@ fields. Each step: the gates by alter, a transient of
* the die deck's length, its operating point starting from the step before.
@INCLUDES@

.param vs=@VS@
Vdda vdda 0 {vs}
Vctl vdda vdda_ctl 0
Vvddp vddp 0 {vs}
* PCH_N as the die deck's source gives it; PCH_EN and ARM its complement (ctrl makes PCH_N from
* PCH_EN)
@GATES@
Bpchen pch_en 0 V = {vs} - v(pch_n)
Barm arm 0 V = {vs} - v(pch_n)
XCTRL 0 0 0 vddp 0 @A@ @D@ arm pch_en cwlen cpch_n csae cwen @AQ@ @DQ@ vddp vdda_ctl 0 ctrl
@INPUTS@

.save i(vctl) v(pch_n)
.option klu
.options interp
.control
set wr_singlescale
set wr_vecnames
@STEPS@
quit 0
.endc
.end

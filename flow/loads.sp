* loads.sp: input capacitance of the gates that the sequencer drives in the macro, and of ctrl's
* clock inverter beside it on CLK, for the set_load lines of flow/constraint.sdc. tt, 1.2 V, 27 C.
* By hand, from a folder holding the kit's .spiceinit (libs.tech/ngspice/.spiceinit), with
* PDK=ihp-sg13g2 and ROOT set to the project's root:  ngspice -b flow/loads.sp
* Each input steps 0 -> 1.2 V and back in 50 ps; C = charge drawn / 1.2 V, rise and fall alike.
* Working tree of 2026-12-25 16:35 UTC: BS_N_I 7.27, DCL_N1_I 1.35, ARM 3.69, PCH_EN 3.75, CLK 3.75 fF.
* KILLi and SHi (the repair decode, one column each) are estimates until the column's periphery
* is drawn: the gates below stand for what cells/hdr.sp and the periphery's data choices will
* put there.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $ROOT/cells/hdrdrv.sp
.include $ROOT/cells/ctrl.sp
VDD vdd 0 1.2
VDDA vdda 0 1.2
VBS  bsi  0 PWL(0 0 1n 0 1.05n 1.2 3n 1.2 3.05n 0)
VD1  d1i  0 PWL(0 0 1n 0 1.05n 1.2 3n 1.2 3.05n 0)
VARM armi 0 PWL(0 0 1n 0 1.05n 1.2 3n 1.2 3.05n 0)
VPCH pchi 0 PWL(0 0 1n 0 1.05n 1.2 3n 1.2 3.05n 0)
VCK  cki  0 PWL(0 0 1n 0 1.05n 1.2 3n 1.2 3.05n 0)
VKL  kli  0 PWL(0 0 1n 0 1.05n 1.2 3n 1.2 3.05n 0)
VSH  shi  0 PWL(0 0 1n 0 1.05n 1.2 3n 1.2 3.05n 0)
* the header drivers with their loads (16 Q1 gates and wire on BS_N, 16 path switches on DCL_Nk)
XHD bsi d1i 0 0 bs_n dcl1 dcl2 dcl3 vdda 0 hdrdrv
CBS bs_n 0 200f
CD1 dcl1 0 80f
* ARM is the B input of ctrl's NAND2 XG2, PCH_EN the A input of XPC1 (the other inputs high);
* CLK drives ctrl's first clock inverter XCK1
XG2 vdd armi g2 vdd 0 ctrl_nand2
XPC1 pchi vdd pcx vdd 0 ctrl_nand2
XCK1 cki ckn vdd 0 ctrl_inv
CG2 g2 0 5f
CPC pcx 0 5f
CCK ckn 0 10f
* KILLi: the header slice's cut-off PMOS, about 5 um at L 0.13 for a low on-resistance (source
* and drain on VDDA: the on switch, its channel formed), and three small gates in the column's
* periphery (precharge and write driver off, and one spare), each a near-minimum inverter
XKP vdda kli vdda vdda sg13_lv_pmos w=5u l=0.13u ad=1.2p as=1.2p pd=10.48u ps=10.48u
XK1 kli k1 vdd 0 ctrl_inv wn=0.3u wp=0.45u
XK2 kli k2 vdd 0 ctrl_inv wn=0.3u wp=0.45u
XK3 kli k3 vdd 0 ctrl_inv wn=0.3u wp=0.45u
* SHi: the select of the column's two 2:1 data choices (write data, output latch), about four
* small gates
XS1 shi s1 vdd 0 ctrl_inv wn=0.3u wp=0.45u
XS2 shi s2 vdd 0 ctrl_inv wn=0.3u wp=0.45u
XS3 shi s3 vdd 0 ctrl_inv wn=0.3u wp=0.45u
XS4 shi s4 vdd 0 ctrl_inv wn=0.3u wp=0.45u
.option klu
.control
set num_threads=1
tran 1p 5n
foreach src VBS VD1 VARM VPCH VCK VKL VSH
  meas tran qr integ i($src) from=0.9n to=2.9n
  meas tran qf integ i($src) from=2.9n to=4.9n
  let crise = -qr / 1.2 * 1e15
  let cfall = qf / 1.2 * 1e15
  echo "$src rise and fall, fF:" $&crise $&cfall
end
.endc
.end

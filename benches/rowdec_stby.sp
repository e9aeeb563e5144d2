* rowdec_stby: rowdec's standby current from VDD by mechanism and device group, at the corner
* signoff gives (the design notes' table: tt and ff). A DC operating point (gmin 1e-15) with WLEN
* low, A = 0 held and every word line unloaded, inputs from ideal sources; it gives the settled
* value of each floating pull-down gate YN and of the drivers' rail VDW directly (balances of
* leakage). Currents from the PSP103 operating-point variables: gate = |ige|; drain = channel
* current |ids + idedge| of a device with |vds| > VDD/2 (so a stack or a pass device and its
* bleeder count once), plus |ijd| + |ijs| + |igidl| + |igisl|. The rail VDW is fed only by the
* header XHD: its channel current (always counted) is the drivers' rail current, so the channel
* currents of the devices on VDW (XP4, MPX and MPS after it) are not counted again. Two operating
* points: BS_N at VDD (standby at L1-L3: header off) and BS_N at 0 (header on, as without a
* header). Prints, for each: ivdd_na (I(VDD)), gate_na and drain_na (sums), vdw_v, yn_v (row 1's
* settled YN), and per group <group>_gate_na and <group>_drain_na, with BS_N high (the _on
* suffix: BS_N low). Groups: drvp (XP4), drvn (XN4), holder (XNH), pass (MPX, MPS, MPR), nor,
* invyp (XP3, XN3, MDN, bleeder), invwlb, predec (NAND3, NAND2, address and WLENB inverters),
* header (XHD and its buffer).

VDD VDD 0 {vdd}
VA0 A0 0 0
VA1 A1 0 0
VA2 A2 0 0
VA3 A3 0 0
VWE WLEN 0 0
VBS BS_N 0 {vdd}
XDUT A0 A1 A2 A3 WLEN BS_N WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14
+ WL15 VDD 0 rowdec
.option gmin=1e-15
.csparam vh={vdd/2}

.control
* groups 0-8: drvp drvn holder pass nor invyp invwlb predec header
* predecode devices, by their path below xdut
set pdevs = ( xi0.xp.nsg13_lv_pmos xi0.xn.nsg13_lv_nmos xi1.xp.nsg13_lv_pmos xi1.xn.nsg13_lv_nmos xi2.xp.nsg13_lv_pmos xi2.xn.nsg13_lv_nmos xi3.xp.nsg13_lv_pmos xi3.xn.nsg13_lv_nmos xpe.nsg13_lv_pmos xne.nsg13_lv_nmos )
set pdevs = ( $pdevs xg0_0.xpa.nsg13_lv_pmos xg0_0.xpb.nsg13_lv_pmos xg0_0.xpc.nsg13_lv_pmos xg0_0.xnc.nsg13_lv_nmos xg0_0.xnb.nsg13_lv_nmos xg0_0.xna.nsg13_lv_nmos )
set pdevs = ( $pdevs xg0_1.xpa.nsg13_lv_pmos xg0_1.xpb.nsg13_lv_pmos xg0_1.xpc.nsg13_lv_pmos xg0_1.xnc.nsg13_lv_nmos xg0_1.xnb.nsg13_lv_nmos xg0_1.xna.nsg13_lv_nmos )
set pdevs = ( $pdevs xg0_2.xpa.nsg13_lv_pmos xg0_2.xpb.nsg13_lv_pmos xg0_2.xpc.nsg13_lv_pmos xg0_2.xnc.nsg13_lv_nmos xg0_2.xnb.nsg13_lv_nmos xg0_2.xna.nsg13_lv_nmos )
set pdevs = ( $pdevs xg0_3.xpa.nsg13_lv_pmos xg0_3.xpb.nsg13_lv_pmos xg0_3.xpc.nsg13_lv_pmos xg0_3.xnc.nsg13_lv_nmos xg0_3.xnb.nsg13_lv_nmos xg0_3.xna.nsg13_lv_nmos )
set pdevs = ( $pdevs xg1_0.xpa.nsg13_lv_pmos xg1_0.xpb.nsg13_lv_pmos xg1_0.xnb.nsg13_lv_nmos xg1_0.xna.nsg13_lv_nmos xg1_1.xpa.nsg13_lv_pmos xg1_1.xpb.nsg13_lv_pmos )
set pdevs = ( $pdevs xg1_1.xnb.nsg13_lv_nmos xg1_1.xna.nsg13_lv_nmos xg1_2.xpa.nsg13_lv_pmos xg1_2.xpb.nsg13_lv_pmos xg1_2.xnb.nsg13_lv_nmos xg1_2.xna.nsg13_lv_nmos )
set pdevs = ( $pdevs xg1_3.xpa.nsg13_lv_pmos xg1_3.xpb.nsg13_lv_pmos xg1_3.xnb.nsg13_lv_nmos xg1_3.xna.nsg13_lv_nmos )
set rownames = ( xr0 xr1 xr2 xr3 xr4 xr5 xr6 xr7 xr8 xr9 xr10 xr11 xr12 xr13 xr14 xr15 )
let k = 0
while k lt 2
  if k eq 1
    alter vbs dc = 0
    set sfx = "_on"
  else
    set sfx = ""
  end
  op
  let tg = 0
  let td = 0
  let gi = 0
  while gi lt 9
    * the group's devices (in each row for groups 0-6); chan: channel current counted if
    * |vds| > VDD/2 (1), never (0: fed from VDW, counted in the header's), always (2: the header)
    set rows = 1
    if gi eq 0
      set devs = ( xp4.nsg13_lv_pmos )
      set chan = ( 0 )
    end
    if gi eq 1
      set devs = ( xn4.nsg13_lv_nmos )
      set chan = ( 1 )
    end
    if gi eq 2
      set devs = ( xnh.nsg13_lv_nmos )
      set chan = ( 1 )
    end
    if gi eq 3
      set devs = ( xmpx.nsg13_lv_pmos xmps.nsg13_lv_pmos xmpr.nsg13_lv_pmos )
      set chan = ( 0 0 1 )
    end
    if gi eq 4
      set devs = ( xp1.nsg13_lv_pmos xp2.nsg13_lv_pmos xn1.nsg13_lv_nmos xn2.nsg13_lv_nmos )
      set chan = ( 1 1 1 1 )
    end
    if gi eq 5
      set devs = ( xp3.nsg13_lv_pmos xn3.nsg13_lv_nmos xmdn.nsg13_lv_nmos xnbl.nsg13_lv_nmos )
      set chan = ( 1 1 1 1 )
    end
    if gi eq 6
      set devs = ( xp5.nsg13_lv_pmos xn5.nsg13_lv_nmos )
      set chan = ( 1 1 )
    end
    if gi eq 7
      set rows = 0
      set devs = ( $pdevs )
      set chan = ( 1 )
    end
    if gi eq 8
      set rows = 0
      set devs = ( xhd.nsg13_lv_pmos xbh1.xp.nsg13_lv_pmos xbh1.xn.nsg13_lv_nmos xbh2.xp.nsg13_lv_pmos xbh2.xn.nsg13_lv_nmos )
      set chan = ( 2 1 1 1 1 )
    end
    let g = 0
    let d = 0
    * chan is a list: its first element is $chan[1]
    let n = 1
    foreach dev $devs
      let c = 1
      if gi ne 7
        let c = $chan[$&n]
      end
      if $rows eq 1
        set paths = ( $rownames )
      else
        set paths = ( top )
      end
      foreach rw $paths
        if $rows eq 1
          set p = {$rw}.{$dev}
        else
          set p = $dev
        end
        let vd = @n.xdut.{$p}[vds]
        let ch = @n.xdut.{$p}[ids] + @n.xdut.{$p}[idedge]
        let g = g + abs(@n.xdut.{$p}[ige])
        let d = d + abs(@n.xdut.{$p}[ijd]) + abs(@n.xdut.{$p}[ijs]) + abs(@n.xdut.{$p}[igidl]) + abs(@n.xdut.{$p}[igisl])
        if c eq 2
          let d = d + abs(ch)
        end
        if c eq 1
          if abs(vd) gt vh
            let d = d + abs(ch)
          end
        end
      end
      let n = n + 1
    end
    if gi eq 0
      let g0 = g * 1e9
      let d0 = d * 1e9
    end
    if gi eq 1
      let g1 = g * 1e9
      let d1 = d * 1e9
    end
    if gi eq 2
      let g2 = g * 1e9
      let d2 = d * 1e9
    end
    if gi eq 3
      let g3 = g * 1e9
      let d3 = d * 1e9
    end
    if gi eq 4
      let g4 = g * 1e9
      let d4 = d * 1e9
    end
    if gi eq 5
      let g5 = g * 1e9
      let d5 = d * 1e9
    end
    if gi eq 6
      let g6 = g * 1e9
      let d6 = d * 1e9
    end
    if gi eq 7
      let g7 = g * 1e9
      let d7 = d * 1e9
    end
    if gi eq 8
      let g8 = g * 1e9
      let d8 = d * 1e9
    end
    let tg = tg + g * 1e9
    let td = td + d * 1e9
    let gi = gi + 1
  end
  echo "drvp_gate_na$sfx = $&g0"
  echo "drvp_drain_na$sfx = $&d0"
  echo "drvn_gate_na$sfx = $&g1"
  echo "drvn_drain_na$sfx = $&d1"
  echo "holder_gate_na$sfx = $&g2"
  echo "holder_drain_na$sfx = $&d2"
  echo "pass_gate_na$sfx = $&g3"
  echo "pass_drain_na$sfx = $&d3"
  echo "nor_gate_na$sfx = $&g4"
  echo "nor_drain_na$sfx = $&d4"
  echo "invyp_gate_na$sfx = $&g5"
  echo "invyp_drain_na$sfx = $&d5"
  echo "invwlb_gate_na$sfx = $&g6"
  echo "invwlb_drain_na$sfx = $&d6"
  echo "predec_gate_na$sfx = $&g7"
  echo "predec_drain_na$sfx = $&d7"
  echo "header_gate_na$sfx = $&g8"
  echo "header_drain_na$sfx = $&d8"
  let ivdd_na = -i(vdd) * 1e9
  let gate_na = tg
  let drain_na = td
  let vdw_v = v(xdut.vdw)
  let yn_v = v(xdut.xr1.yn)
  echo "ivdd_na$sfx = $&ivdd_na"
  echo "gate_na$sfx = $&gate_na"
  echo "drain_na$sfx = $&drain_na"
  echo "vdw_v$sfx = $&vdw_v"
  echo "yn_v$sfx = $&yn_v"
  let k = k + 1
end
.endc
.end

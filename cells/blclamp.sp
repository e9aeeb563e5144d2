* blclamp: standby bitline clamp for one column of Lirsam: ties BL to BLB while Q1 is off.
* Ports: BL BLB BS_N VSS. BS_N is the buffered header gate from hdrdrv (on VDDA): high exactly
* when Q1 is off (standby at L1-L3), low when selected, in WAKE and in standby at level 0.
* Why: with the precharge off and the word lines low, floated bitlines sink by leakage at
* different rates (the write driver leaves BL one off device from VSS and BLB two in series when
* D is low), so on the way into standby BL is near 0 V while BLB is still high for microseconds,
* as VM falls: a cell holding its 1 on the BL side is pulled down on Q and up on QB and flips
* (design review R11, row vm_startup). Clamped together, the two bitlines sink as one: no cell
* sees them apart, and where they stay high they only feed the 1-nodes.
* Why to each other and not to VSS: a floated pair settles a little above VSS (the write
* driver's off devices against the cells' leakage), which puts the off access devices of the
* cells' 1-nodes at a negative VGS; held at VSS they leak more. Both clamps to VSS were tried
* (0.15/0.13 NMOS from each bitline to VSS on BS_N): standby ratio 0.5956 at ff, 1.32 V, 85 C
* (390.7 nA in standby at L2 against 274 before), over the 0.5 bar; tied together, no current
* path is added to either state and the bitlines need no charge pulled off at the standby edge.
* No crowbar: the device joins the two bitlines, never a bitline to a rail, so at the wake edge
* (BS_N falling while PCH_N falls) and at standby entry (both rising) it only shares charge
* between BL and BLB, which the precharge holds at VDDA together.
* Figures (signoff sim, branch clamp, 2026-12-25): entry (row vm_startup) 0 cells lost at fs
* (128 before), ss, tt, ff and sf; standby ratio at ff 0.4279 (0.4272 before).
.subckt blclamp BL BLB BS_N VSS
* One NMOS, W 0.15, L 0.13. On in standby with its gate at VDDA: it conducts as soon as the
* faster-sinking bitline falls below VDDA - VT and then holds the other one to it; it only has
* to match nA of leakage, so minimum W is plenty (22 uA at ss, -20 C, 0.1 V across). Off while
* selected, where the bitlines sit together at VDDA except during an access; its off current
* across a read's split (under 1 V) is under 0.53 nA at ff, 85 C, nothing against a cell's read
* current.
* L 0.13, not longer: sg13_lv NMOS leak least at the shortest L (halo implants; at ff, 1.32 V,
* 85 C with 1.32 V across: 0.53 nA at L 0.13, 1.6 nA at 0.2, 3.5 nA at 0.3, 5.5 nA at 0.5), and
* W 0.3 leaks the same as 0.15, so minimum W keeps the load on BS_N and the bitlines smallest.
XNEQ BL BS_N BLB VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.036p as=0.036p pd=0.78u ps=0.78u
.ends blclamp

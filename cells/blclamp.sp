* blclamp: standby bitline clamp for one column of Lirsam.
* Ports: BL BLB BS_N VSS. BS_N is the buffered header gate from hdrdrv (on VDDA): high exactly
* when Q1 is off (standby at L1-L3), low when selected, in WAKE and in standby at level 0.
* Why: with the precharge off and the word lines low, floated bitlines sink by leakage at
* different rates (the write driver leaves BL one off device from VSS and BLB two in series when
* D is low), so on the way into standby BL is near 0 V while BLB is still high for microseconds,
* as VM falls: a cell holding its 1 on the BL side is pulled down on Q and up on QB and flips
* (design review R11, row vm_startup). The clamp holds both bitlines at VSS together from the
* standby edge on: every cell then sees the same symmetric bitlines as in the settled standby.
* Only nA of leakage to sink, and a bitline of about 15 fF to discharge within nanoseconds, while
* VM takes microseconds to fall: a minimum device does it (21 uA at ss, -20 C, 1.08 V; a bitline
* at VDDA reaches 0.1 V about 2 ns after BS_N rises).
.subckt blclamp BL BLB BS_N VSS
* W 0.15, L 0.13: off while selected with the bitline at VDDA, so its off current adds to the
* held current. sg13_lv NMOS leak least at the shortest L (halo implants; at ff, 1.32 V, 85 C:
* 0.53 nA at L 0.13, 1.6 nA at 0.2, 3.5 nA at 0.3, 5.5 nA at 0.5), and W 0.3 leaks the same as
* 0.15, so minimum W keeps the load on BS_N (16 Q1 gates already) and on the bitline smallest
XNB BL BS_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.036p as=0.036p pd=0.78u ps=0.78u
* the same device on BLB: both bitlines fall together, so no cell sees them apart
XNBB BLB BS_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.036p as=0.036p pd=0.78u ps=0.78u
.ends blclamp

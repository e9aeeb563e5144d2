* bitcell_half: one half of Lirsam's 6T cell: inverter IN -> OUT (load on VM, well on VDDA) and
* the access device from OUT to its bitline. Ports: IN OUT BL WL VM VDDA VSS.
* Two of them make `bitcell`; the replica bitline in `ctrl` uses them with their input tied, and the
* read- and hold-margin benches use them open-loop, so all three see these very devices.
* Junctions: drain/source strips 0.24 um long, ad = as = W x 0.24 um, pd = ps = 2 (W + 0.24 um).
.subckt bitcell_half IN OUT BL WL VM VDDA VSS
* load: minimum width; L 0.15 (not 0.13) weakens it against the access device, so a cell
* writes at sf, 1.08 V, -20 C (node pulled to 0.20 V against a 0.45 V trip; 0.32 V at L 0.13)
XMP OUT IN VM VDDA sg13_lv_pmos w=0.15u l=0.15u ad=0.036p as=0.036p pd=0.78u ps=0.78u
* driver: 0.50/0.13 against the access device's 0.15/0.16 gives a drive/access ratio of
* 3.3 in W, 4.1 in W/L (budget >= 2.5): nominal read margin 203 mV at fs, 1.08 V, 85 C (rnm
* bench without mismatch: signoff sim signoff/lirsam.toml rnm --corner fs --samples 0).
* L stays at 0.13: sg13_lv NMOS leak more at longer L (reverse short-channel effect).
XMN OUT IN VSS VSS sg13_lv_nmos w=0.50u l=0.13u ad=0.12p as=0.12p pd=1.48u ps=1.48u
* access: minimum width, L 0.16 for read margin (the plan's 0.16-0.18 range)
XMA BL WL OUT VSS sg13_lv_nmos w=0.15u l=0.16u ad=0.036p as=0.036p pd=0.78u ps=0.78u
.ends bitcell_half

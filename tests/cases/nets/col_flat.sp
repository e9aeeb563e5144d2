* a flat col, as the extracted column comes: inner nets xcR/n become xcR_n (test input)
.subckt col BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VM VDDA VSS BS_N DCL_N1 DCL_N2 DCL_N3 KILL
XM0 xc0_q xc0_qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM1 xc0_q xc0_qb VM VDDA sg13_lv_pmos w=0.15u l=0.13u
XM2 BL WL0 xc0_q VSS sg13_lv_nmos w=0.2u l=0.16u
XM3 xc0_qb xc0_q VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM4 xc0_qb xc0_q VM VDDA sg13_lv_pmos w=0.15u l=0.13u
XM5 BLB WL0 xc0_qb VSS sg13_lv_nmos w=0.2u l=0.16u
XM6 xc1_q xc1_qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM7 xc1_q xc1_qb VM VDDA sg13_lv_pmos w=0.15u l=0.13u
XM8 BL WL1 xc1_q VSS sg13_lv_nmos w=0.2u l=0.16u
XM9 xc1_qb xc1_q VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM10 xc1_qb xc1_q VM VDDA sg13_lv_pmos w=0.15u l=0.13u
XM11 BLB WL1 xc1_qb VSS sg13_lv_nmos w=0.2u l=0.16u
XM12 xc2_q xc2_qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM13 xc2_q xc2_qb VM VDDA sg13_lv_pmos w=0.15u l=0.13u
XM14 BL WL2 xc2_q VSS sg13_lv_nmos w=0.2u l=0.16u
XM15 xc2_qb xc2_q VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM16 xc2_qb xc2_q VM VDDA sg13_lv_pmos w=0.15u l=0.13u
XM17 BLB WL2 xc2_qb VSS sg13_lv_nmos w=0.2u l=0.16u
XM18 xc3_q xc3_qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM19 xc3_q xc3_qb VM VDDA sg13_lv_pmos w=0.15u l=0.13u
XM20 BL WL3 xc3_q VSS sg13_lv_nmos w=0.2u l=0.16u
XM21 xc3_qb xc3_q VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM22 xc3_qb xc3_q VM VDDA sg13_lv_pmos w=0.15u l=0.13u
XM23 BLB WL3 xc3_qb VSS sg13_lv_nmos w=0.2u l=0.16u
XM24 xc4_q xc4_qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM25 xc4_q xc4_qb VM VDDA sg13_lv_pmos w=0.15u l=0.13u
XM26 BL WL4 xc4_q VSS sg13_lv_nmos w=0.2u l=0.16u
XM27 xc4_qb xc4_q VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM28 xc4_qb xc4_q VM VDDA sg13_lv_pmos w=0.15u l=0.13u
XM29 BLB WL4 xc4_qb VSS sg13_lv_nmos w=0.2u l=0.16u
XM30 xc5_q xc5_qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM31 xc5_q xc5_qb VM VDDA sg13_lv_pmos w=0.15u l=0.13u
XM32 BL WL5 xc5_q VSS sg13_lv_nmos w=0.2u l=0.16u
XM33 xc5_qb xc5_q VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM34 xc5_qb xc5_q VM VDDA sg13_lv_pmos w=0.15u l=0.13u
XM35 BLB WL5 xc5_qb VSS sg13_lv_nmos w=0.2u l=0.16u
XM36 xc6_q xc6_qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM37 xc6_q xc6_qb VM VDDA sg13_lv_pmos w=0.15u l=0.13u
XM38 BL WL6 xc6_q VSS sg13_lv_nmos w=0.2u l=0.16u
XM39 xc6_qb xc6_q VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM40 xc6_qb xc6_q VM VDDA sg13_lv_pmos w=0.15u l=0.13u
XM41 BLB WL6 xc6_qb VSS sg13_lv_nmos w=0.2u l=0.16u
XM42 xc7_q xc7_qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM43 xc7_q xc7_qb VM VDDA sg13_lv_pmos w=0.15u l=0.13u
XM44 BL WL7 xc7_q VSS sg13_lv_nmos w=0.2u l=0.16u
XM45 xc7_qb xc7_q VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM46 xc7_qb xc7_q VM VDDA sg13_lv_pmos w=0.15u l=0.13u
XM47 BLB WL7 xc7_qb VSS sg13_lv_nmos w=0.2u l=0.16u
XM48 xc8_q xc8_qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM49 xc8_q xc8_qb VM VDDA sg13_lv_pmos w=0.15u l=0.13u
XM50 BL WL8 xc8_q VSS sg13_lv_nmos w=0.2u l=0.16u
XM51 xc8_qb xc8_q VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM52 xc8_qb xc8_q VM VDDA sg13_lv_pmos w=0.15u l=0.13u
XM53 BLB WL8 xc8_qb VSS sg13_lv_nmos w=0.2u l=0.16u
XM54 xc9_q xc9_qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM55 xc9_q xc9_qb VM VDDA sg13_lv_pmos w=0.15u l=0.13u
XM56 BL WL9 xc9_q VSS sg13_lv_nmos w=0.2u l=0.16u
XM57 xc9_qb xc9_q VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM58 xc9_qb xc9_q VM VDDA sg13_lv_pmos w=0.15u l=0.13u
XM59 BLB WL9 xc9_qb VSS sg13_lv_nmos w=0.2u l=0.16u
XM60 xc10_q xc10_qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM61 xc10_q xc10_qb VM VDDA sg13_lv_pmos w=0.15u l=0.13u
XM62 BL WL10 xc10_q VSS sg13_lv_nmos w=0.2u l=0.16u
XM63 xc10_qb xc10_q VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM64 xc10_qb xc10_q VM VDDA sg13_lv_pmos w=0.15u l=0.13u
XM65 BLB WL10 xc10_qb VSS sg13_lv_nmos w=0.2u l=0.16u
XM66 xc11_q xc11_qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM67 xc11_q xc11_qb VM VDDA sg13_lv_pmos w=0.15u l=0.13u
XM68 BL WL11 xc11_q VSS sg13_lv_nmos w=0.2u l=0.16u
XM69 xc11_qb xc11_q VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM70 xc11_qb xc11_q VM VDDA sg13_lv_pmos w=0.15u l=0.13u
XM71 BLB WL11 xc11_qb VSS sg13_lv_nmos w=0.2u l=0.16u
XM72 xc12_q xc12_qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM73 xc12_q xc12_qb VM VDDA sg13_lv_pmos w=0.15u l=0.13u
XM74 BL WL12 xc12_q VSS sg13_lv_nmos w=0.2u l=0.16u
XM75 xc12_qb xc12_q VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM76 xc12_qb xc12_q VM VDDA sg13_lv_pmos w=0.15u l=0.13u
XM77 BLB WL12 xc12_qb VSS sg13_lv_nmos w=0.2u l=0.16u
XM78 xc13_q xc13_qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM79 xc13_q xc13_qb VM VDDA sg13_lv_pmos w=0.15u l=0.13u
XM80 BL WL13 xc13_q VSS sg13_lv_nmos w=0.2u l=0.16u
XM81 xc13_qb xc13_q VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM82 xc13_qb xc13_q VM VDDA sg13_lv_pmos w=0.15u l=0.13u
XM83 BLB WL13 xc13_qb VSS sg13_lv_nmos w=0.2u l=0.16u
XM84 xc14_q xc14_qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM85 xc14_q xc14_qb VM VDDA sg13_lv_pmos w=0.15u l=0.13u
XM86 BL WL14 xc14_q VSS sg13_lv_nmos w=0.2u l=0.16u
XM87 xc14_qb xc14_q VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM88 xc14_qb xc14_q VM VDDA sg13_lv_pmos w=0.15u l=0.13u
XM89 BLB WL14 xc14_qb VSS sg13_lv_nmos w=0.2u l=0.16u
XM90 xc15_q xc15_qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM91 xc15_q xc15_qb VM VDDA sg13_lv_pmos w=0.15u l=0.13u
XM92 BL WL15 xc15_q VSS sg13_lv_nmos w=0.2u l=0.16u
XM93 xc15_qb xc15_q VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM94 xc15_qb xc15_q VM VDDA sg13_lv_pmos w=0.15u l=0.13u
XM95 BLB WL15 xc15_qb VSS sg13_lv_nmos w=0.2u l=0.16u
C0 VM VSS 2f
.ends col

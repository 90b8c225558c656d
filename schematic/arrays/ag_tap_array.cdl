* ------------------------------------------------------------------
* ag_tap_array.cdl : leaf cells of ag_tap_array, written by tech/array_cdl.tcl
* ------------------------------------------------------------------
.SUBCKT ag_tap_array VDD VSS
*.PININFO VDD:B VSS:B
Xr0_0 r0_0_A r0_0_Y VDD VSS ag_inv_1
Xr0_1 VDD VSS ag_tap
Xr0_2 r0_2_A r0_2_X VDD VSS ag_clkbuf_4
Xr0_3 r0_3_A r0_3_Y VDD VSS ag_inv_1
Xr0_4 r0_4_A r0_4_Y VDD VSS ag_inv_1
Xr0_5 VDD VSS ag_tap
Xr0_6 r0_6_D r0_6_PULS r0_6_Q VDD VSS ag_ndetsaff
Xr0_7 VDD VSS ag_tap
Xr0_8 r0_8_CLK r0_8_PULS VDD VSS ag_dpg
Xr0_9 VDD VSS ag_tap
Xr0_10 r0_10_A r0_10_Y VDD VSS ag_inv_1
Xr0_11 r0_11_A r0_11_Y VDD VSS ag_inv_1
Xr0_12 VDD VSS ag_tap
Xr0_13 r0_13_A r0_13_X VDD VSS ag_clkbuf_4
Xr0_14 r0_14_A r0_14_Y VDD VSS ag_inv_1
Xr0_15 VDD VSS ag_tap
Xr0_16 r0_16_A r0_16_X VDD VSS ag_clkbuf_4
Xr1_0 r1_0_A r1_0_Y VDD VSS ag_inv_1
Xr1_1 VDD VSS ag_tap
Xr1_2 r1_2_A r1_2_Y VDD VSS ag_inv_1
Xr1_3 r1_3_A r1_3_Y VDD VSS ag_inv_1
Xr1_4 r1_4_A r1_4_Y VDD VSS ag_inv_1
Xr1_5 r1_5_A r1_5_Y VDD VSS ag_inv_1
Xr1_6 r1_6_A r1_6_Y VDD VSS ag_inv_1
Xr1_7 VDD VSS ag_tap
Xr1_8 r1_8_CLK r1_8_PULS VDD VSS ag_dpg
Xr1_9 r1_9_A r1_9_Y VDD VSS ag_inv_1
Xr1_10 r1_10_A r1_10_Y VDD VSS ag_inv_1
Xr1_11 r1_11_A r1_11_Y VDD VSS ag_inv_1
Xr1_12 VDD VSS ag_fill
Xr1_13 VDD VSS ag_tap
Xr1_14 r1_14_A r1_14_X VDD VSS ag_clkbuf_4
Xr1_15 r1_15_A r1_15_Y VDD VSS ag_inv_1
Xr1_16 r1_16_A r1_16_Y VDD VSS ag_inv_1
Xr1_17 r1_17_A r1_17_Y VDD VSS ag_inv_1
Xr1_18 r1_18_A r1_18_Y VDD VSS ag_inv_1
Xr1_19 VDD VSS ag_tap
Xr1_20 r1_20_A r1_20_Y VDD VSS ag_inv_1
Xr1_21 r1_21_A r1_21_Y VDD VSS ag_inv_1
Xr1_22 r1_22_A r1_22_Y VDD VSS ag_inv_1
Xr1_23 VDD VSS ag_tap
Xr1_24 r1_24_A r1_24_Y VDD VSS ag_inv_1
Xr1_25 r1_25_A r1_25_Y VDD VSS ag_inv_1
Xr1_26 r1_26_A r1_26_Y VDD VSS ag_inv_1
Xr1_27 VDD VSS ag_tap
Xr1_28 r1_28_A r1_28_Y VDD VSS ag_inv_1
Xr1_29 r1_29_A r1_29_Y VDD VSS ag_inv_1
Xr1_30 r1_30_A r1_30_Y VDD VSS ag_inv_1
Xr2_0 VDD VSS ag_tap
Xr2_1 r2_1_A r2_1_Y VDD VSS ag_inv_1
Xr2_2 r2_2_A r2_2_X VDD VSS ag_clkbuf_4
Xr2_3 VDD VSS ag_tap
Xr2_4 VDD VSS ag_tap
Xr2_5 r2_5_A r2_5_Y VDD VSS ag_inv_1
Xr2_6 r2_6_D r2_6_PULS r2_6_Q VDD VSS ag_ndetsaff
Xr2_7 VDD VSS ag_tap
Xr2_8 r2_8_CLK r2_8_PULS VDD VSS ag_dpg
Xr2_9 r2_9_A r2_9_Y VDD VSS ag_inv_1
Xr2_10 VDD VSS ag_tap
Xr2_11 r2_11_A r2_11_X VDD VSS ag_clkbuf_4
Xr2_12 r2_12_A r2_12_X VDD VSS ag_clkbuf_4
Xr2_13 r2_13_A r2_13_Y VDD VSS ag_inv_1
Xr2_14 r2_14_A r2_14_Y VDD VSS ag_inv_1
Xr2_15 r2_15_A r2_15_Y VDD VSS ag_inv_1
Xr2_16 VDD VSS ag_tap
.ENDS ag_tap_array

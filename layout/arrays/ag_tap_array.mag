magic
tech ihp-sg13g2
timestamp 0
<< checkpaint >>
rect -1024 -1014 6352 2042
<< metal1 >>
rect 0 994 5328 1022
rect 0 658 5328 686
rect 0 322 5328 350
rect 0 -14 5328 14
use ag_inv_1 r0_0 ..
timestamp 0
transform 1 0 0 0 1 0
box -24 -14 168 370
use ag_tap r0_1 ..
timestamp 0
transform 1 0 144 0 1 0
box -24 -14 120 370
use ag_clkbuf_4 r0_2 ..
timestamp 0
transform 1 0 240 0 1 0
box -24 -14 408 370
use ag_inv_1 r0_3 ..
timestamp 0
transform 1 0 624 0 1 0
box -24 -14 168 370
use ag_inv_1 r0_4 ..
timestamp 0
transform 1 0 768 0 1 0
box -24 -14 168 370
use ag_tap r0_5 ..
timestamp 0
transform 1 0 912 0 1 0
box -24 -14 120 370
use ag_ndetsaff r0_6 ..
timestamp 0
transform 1 0 1008 0 1 0
box -24 -14 1608 370
use ag_tap r0_7 ..
timestamp 0
transform 1 0 2592 0 1 0
box -24 -14 120 370
use ag_dpg r0_8 ..
timestamp 0
transform 1 0 2688 0 1 0
box -24 -14 1176 370
use ag_tap r0_9 ..
timestamp 0
transform 1 0 3840 0 1 0
box -24 -14 120 370
use ag_inv_1 r0_10 ..
timestamp 0
transform 1 0 3936 0 1 0
box -24 -14 168 370
use ag_inv_1 r0_11 ..
timestamp 0
transform 1 0 4080 0 1 0
box -24 -14 168 370
use ag_tap r0_12 ..
timestamp 0
transform 1 0 4224 0 1 0
box -24 -14 120 370
use ag_clkbuf_4 r0_13 ..
timestamp 0
transform 1 0 4320 0 1 0
box -24 -14 408 370
use ag_inv_1 r0_14 ..
timestamp 0
transform 1 0 4704 0 1 0
box -24 -14 168 370
use ag_tap r0_15 ..
timestamp 0
transform 1 0 4848 0 1 0
box -24 -14 120 370
use ag_clkbuf_4 r0_16 ..
timestamp 0
transform 1 0 4944 0 1 0
box -24 -14 408 370
use ag_inv_1 r1_0 ..
timestamp 0
transform 1 0 0 0 -1 672
box -24 -14 168 370
use ag_tap r1_1 ..
timestamp 0
transform 1 0 144 0 -1 672
box -24 -14 120 370
use ag_inv_1 r1_2 ..
timestamp 0
transform 1 0 240 0 -1 672
box -24 -14 168 370
use ag_inv_1 r1_3 ..
timestamp 0
transform 1 0 384 0 -1 672
box -24 -14 168 370
use ag_inv_1 r1_4 ..
timestamp 0
transform 1 0 528 0 -1 672
box -24 -14 168 370
use ag_inv_1 r1_5 ..
timestamp 0
transform 1 0 672 0 -1 672
box -24 -14 168 370
use ag_inv_1 r1_6 ..
timestamp 0
transform 1 0 816 0 -1 672
box -24 -14 168 370
use ag_tap r1_7 ..
timestamp 0
transform 1 0 960 0 -1 672
box -24 -14 120 370
use ag_dpg r1_8 ..
timestamp 0
transform 1 0 1056 0 -1 672
box -24 -14 1176 370
use ag_inv_1 r1_9 ..
timestamp 0
transform 1 0 2208 0 -1 672
box -24 -14 168 370
use ag_inv_1 r1_10 ..
timestamp 0
transform 1 0 2352 0 -1 672
box -24 -14 168 370
use ag_inv_1 r1_11 ..
timestamp 0
transform 1 0 2496 0 -1 672
box -24 -14 168 370
use ag_fill r1_12 ..
timestamp 0
transform 1 0 2640 0 -1 672
box -24 -14 72 370
use ag_tap r1_13 ..
timestamp 0
transform 1 0 2688 0 -1 672
box -24 -14 120 370
use ag_clkbuf_4 r1_14 ..
timestamp 0
transform 1 0 2784 0 -1 672
box -24 -14 408 370
use ag_inv_1 r1_15 ..
timestamp 0
transform 1 0 3168 0 -1 672
box -24 -14 168 370
use ag_inv_1 r1_16 ..
timestamp 0
transform 1 0 3312 0 -1 672
box -24 -14 168 370
use ag_inv_1 r1_17 ..
timestamp 0
transform 1 0 3456 0 -1 672
box -24 -14 168 370
use ag_inv_1 r1_18 ..
timestamp 0
transform 1 0 3600 0 -1 672
box -24 -14 168 370
use ag_tap r1_19 ..
timestamp 0
transform 1 0 3744 0 -1 672
box -24 -14 120 370
use ag_inv_1 r1_20 ..
timestamp 0
transform 1 0 3840 0 -1 672
box -24 -14 168 370
use ag_inv_1 r1_21 ..
timestamp 0
transform 1 0 3984 0 -1 672
box -24 -14 168 370
use ag_inv_1 r1_22 ..
timestamp 0
transform 1 0 4128 0 -1 672
box -24 -14 168 370
use ag_tap r1_23 ..
timestamp 0
transform 1 0 4272 0 -1 672
box -24 -14 120 370
use ag_inv_1 r1_24 ..
timestamp 0
transform 1 0 4368 0 -1 672
box -24 -14 168 370
use ag_inv_1 r1_25 ..
timestamp 0
transform 1 0 4512 0 -1 672
box -24 -14 168 370
use ag_inv_1 r1_26 ..
timestamp 0
transform 1 0 4656 0 -1 672
box -24 -14 168 370
use ag_tap r1_27 ..
timestamp 0
transform 1 0 4800 0 -1 672
box -24 -14 120 370
use ag_inv_1 r1_28 ..
timestamp 0
transform 1 0 4896 0 -1 672
box -24 -14 168 370
use ag_inv_1 r1_29 ..
timestamp 0
transform 1 0 5040 0 -1 672
box -24 -14 168 370
use ag_inv_1 r1_30 ..
timestamp 0
transform 1 0 5184 0 -1 672
box -24 -14 168 370
use ag_tap r2_0 ..
timestamp 0
transform 1 0 0 0 1 672
box -24 -14 120 370
use ag_inv_1 r2_1 ..
timestamp 0
transform 1 0 96 0 1 672
box -24 -14 168 370
use ag_clkbuf_4 r2_2 ..
timestamp 0
transform 1 0 240 0 1 672
box -24 -14 408 370
use ag_tap r2_3 ..
timestamp 0
transform 1 0 624 0 1 672
box -24 -14 120 370
use ag_tap r2_4 ..
timestamp 0
transform 1 0 720 0 1 672
box -24 -14 120 370
use ag_inv_1 r2_5 ..
timestamp 0
transform 1 0 816 0 1 672
box -24 -14 168 370
use ag_ndetsaff r2_6 ..
timestamp 0
transform 1 0 960 0 1 672
box -24 -14 1608 370
use ag_tap r2_7 ..
timestamp 0
transform 1 0 2544 0 1 672
box -24 -14 120 370
use ag_dpg r2_8 ..
timestamp 0
transform 1 0 2640 0 1 672
box -24 -14 1176 370
use ag_inv_1 r2_9 ..
timestamp 0
transform 1 0 3792 0 1 672
box -24 -14 168 370
use ag_tap r2_10 ..
timestamp 0
transform 1 0 3936 0 1 672
box -24 -14 120 370
use ag_clkbuf_4 r2_11 ..
timestamp 0
transform 1 0 4032 0 1 672
box -24 -14 408 370
use ag_clkbuf_4 r2_12 ..
timestamp 0
transform 1 0 4416 0 1 672
box -24 -14 408 370
use ag_inv_1 r2_13 ..
timestamp 0
transform 1 0 4800 0 1 672
box -24 -14 168 370
use ag_inv_1 r2_14 ..
timestamp 0
transform 1 0 4944 0 1 672
box -24 -14 168 370
use ag_inv_1 r2_15 ..
timestamp 0
transform 1 0 5088 0 1 672
box -24 -14 168 370
use ag_tap r2_16 ..
timestamp 0
transform 1 0 5232 0 1 672
box -24 -14 120 370
<< labels >>
rlabel metal1 0 -14 5328 14 0 VSS
port 2 nsew ground bidirectional
rlabel metal1 0 322 5328 350 0 VDD
port 1 nsew power bidirectional
rlabel metal1 0 658 5328 686 0 VSS
port 2 nsew ground bidirectional
rlabel metal1 0 994 5328 1022 0 VDD
port 1 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 5328 1008
string generator layout/arrays/ag_tap_array.tcl
string LEFclass BLOCK
<< end >>

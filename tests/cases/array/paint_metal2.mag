magic
tech ihp-sg13g2
timestamp 0
use ag_inv_1 r0_0 ..
timestamp 0
transform 1 0 0 0 1 0
box -24 -14 168 370
use ag_tap r1_0 ..
timestamp 0
transform 1 0 144 0 -1 672
box -24 -14 120 370
<< metal2 >>
rect 0 322 240 350
<< labels >>
rlabel metal1 0 322 240 350 0 VDD
port 1 nsew power bidirectional
<< end >>

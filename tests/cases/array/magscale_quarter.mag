magic
tech ihp-sg13g2
magscale 1 4
timestamp 0
use ag_inv_1 r0_0 ..
timestamp 0
transform 1 0 0 0 1 0
box -48 -28 336 740
use ag_tap r1_0 ..
timestamp 0
transform 1 0 288 0 -1 1344
box -48 -28 240 740
<< metal1 >>
rect 0 644 480 700
<< labels >>
rlabel metal1 0 644 480 700 0 VDD
port 1 nsew power bidirectional
<< end >>

magic
tech ihp-sg13g2
timestamp 0
<< metal1 >>
rect 0 322 240 350
<< end >>

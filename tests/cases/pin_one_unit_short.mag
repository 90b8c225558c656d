magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< labels >>
rlabel metal1 27 223 69 364 0 A
port 1 nsew signal input
<< properties >>
string FIXED_BBOX 0 0 288 672
string LEFclass CORE
string LEFsite ag_site
string MASKHINTS_PSD -16 324 304 672
<< end >>

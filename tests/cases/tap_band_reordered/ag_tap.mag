magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< properties >>
string FIXED_BBOX 0 0 192 672
string LEFclass CORE WELLTAP
string LEFsite ag_site
string MASKHINTS_PSD 146 386 208 610 -16 386 46 610 -16 610 208 672 -16 324 208 386
<< end >>

magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< properties >>
string FIXED_BBOX 0 0 192 672
string LEFclass CORE WELLTAP
string LEFsite ag_site
<< end >>

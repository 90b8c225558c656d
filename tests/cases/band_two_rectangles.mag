magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< properties >>
string FIXED_BBOX 0 0 288 672
string LEFclass CORE
string LEFsite ag_site
string MASKHINTS_PSD -16 324 150 672 150 324 304 672
<< end >>

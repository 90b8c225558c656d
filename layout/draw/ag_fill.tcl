# ------------------------------------------------------------------
# ag_fill.tcl : draws the one-site filler
# ------------------------------------------------------------------
# Rails, NWell and the pSD band only, so a gap of any number of sites
# keeps the wells and the band of the row unbroken.

draw::begin ag_fill $template::site_width
draw::rail_pins
draw::finish $layout

# ------------------------------------------------------------------
# ag_inv_1.tcl : draws the unit inverter
# ------------------------------------------------------------------

set width 1.44
draw::begin ag_inv_1 $width

# diffusion: nMOS 0.74 um, pMOS 1.12 um
draw::rect ndiff 0.105 0.27 0.915 1.01
draw::rect pdiff 0.105 1.94 0.915 $template::pdiff_y2

# gate, with its contact in the gap under the A pin
draw::rect poly 0.445 0.09 0.575 3.24
draw::left_input A 0.575

# sources to the rails
draw::contact_column ndc 0.255 0.37 0.87
draw::rect m1 0.175 0.0 0.335 0.92
draw::contact_column pdc 0.255 2.15 2.99
draw::rect m1 0.175 2.10 0.335 3.36

# drains joined on the Y column
draw::contact_column ndc 0.765 0.37 0.87
draw::contact_column pdc 0.765 2.15 2.99
draw::rect m1 0.61 0.32 0.85 3.04

draw::pin Y 0.61 0.32 0.85 3.04 output signal
draw::rail_pins
draw::finish $layout

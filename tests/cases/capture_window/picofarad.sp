* PULS wire with a capacitor in pF
rpin PULS W0 6
cw0 W0 0 2p

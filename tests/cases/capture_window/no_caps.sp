* PULS wire without capacitors
rpin PULS W0 6

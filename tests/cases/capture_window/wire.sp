* PULS wire of 10 fF for the capture window tests
rpin  PULS W0 6
cw0   W0   0  2f
cw1   W1   0  3f
cw2   W2   0  5f

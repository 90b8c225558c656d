* three flop loads on a wire
vdd VDD 0 {vdd}
vss VSS 0 0
vclk CLK 0 pwl(0 0 1n 0 1.1n {vdd})
xdut CLK PULS VDD VSS ag_dpg
rpin PULS F1 6
rseg1 F1 F2 18.5
rseg2 F2 F3 18.5
xflop1 F1 VDD VSS flop_puls
xflop2 F2 VDD VSS flop_puls
xflop3 F3 VDD VSS flop_puls
.control
tran 2p 2n
.endc
.end

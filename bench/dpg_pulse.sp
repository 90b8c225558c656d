* ag_dpg pulse peak and width at four flop loads
* ------------------------------------------------------------------
* dpg_pulse.sp : ag_dpg driving a group's PULS wire and flops
* ------------------------------------------------------------------

.param slew=100p
.param ramp={slew/0.6}

* PULS gates of one flop
.subckt flop_puls G VDD VSS
xn1 VSS G VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
xn2 VSS G VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
xn3 VSS G VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
xn4 VSS G VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
xp1 VDD G VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xp2 VDD G VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
.ends flop_puls

* supplies
vdd VDD 0 {vdd}
vss VSS 0 0

* clock, low at the start, edges 3 ns apart
vclk CLK 0 pwl(0 0
+ 1n 0       {1n+ramp}  {vdd}
+ 4n {vdd}   {4n+ramp}  0
+ 7n 0       {7n+ramp}  {vdd}
+ 10n {vdd}  {10n+ramp} 0)

xdut CLK PULS VDD VSS ag_dpg

* The wire and the four flop loads below take about 37 fF (charge over
* a 0 to 1.2 V step at tt). This is the PULS budget of a group, so the
* PULS gates of ag_ndetsaff must stay within one flop_puls load.

* pin via stack, then Metal3 in 12 um segments (the ihp-sg13g2
* platform layer RC, 1.54 ohm/um and 0.183 fF/um, as a pi per segment)
rpin  PULS W0 6
rseg1 W0   W1 18.5
rseg2 W1   W2 18.5
rseg3 W2   W3 18.5
rseg4 W3   W4 18.5
cw0   W0   0  1.1f
cw1   W1   0  2.2f
cw2   W2   0  2.2f
cw3   W3   0  2.2f
cw4   W4   0  1.1f

* via stacks and flops
rvia1 W1 F1 6
rvia2 W2 F2 6
rvia3 W3 F3 6
rvia4 W4 F4 6
xflop1 F1 VDD VSS flop_puls
xflop2 F2 VDD VSS flop_puls
xflop3 F3 VDD VSS flop_puls
xflop4 F4 VDD VSS flop_puls

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 2p 13n 0 2p
wrdata dpg_pulse.txt v(clk) v(puls) v(f1) v(f2) v(f3) v(f4)
.endc

.end

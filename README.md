# agtile

agtile is a dual-edge register macro for IHP SG13G2. A bank is tiled by abutment from leaf cells drawn in Magic on a dense 8-track template, 3.36 um high. Every bit captures D on both edges of CLK through a pulse that one shared dual pulse generator (ag_dpg) makes for a group of flops. The macro is meant for a sensor-interface chip whose data path sleeps most of the time, so the worst standby leakage state matters more than active power.

The flow is Tcl. Magic 8.3 Tcl draws, streams and abstracts the cells, and tclsh runs the benches, the checks and the tests. The sign-off is the machine's `signoff` command, configured by signoff/agtile.toml.

## 1. Cells

The cells below are drawn and pass signoff's drc, abutment, lvs, pex, lef and original checks. Widths and areas are those of the drawn outline, as `signoff run signoff/agtile.toml` reports them (figure CELL.area_um2). The kit column gives the kit cell of the same function, with its area taken from the SIZE of the kit's sg13g2_stdcell LEF (cells 3.78 um high).

| cell        | function                      | ports          | width (um) | area (um²) | kit cell, area (um²)  |
|-------------|-------------------------------|----------------|-----------:|-----------:|-----------------------|
| ag_tap      | NWell and substrate ties      | VDD VSS        | 0.96       | 3.226      | none                  |
| ag_fill     | filler, no devices            | VDD VSS        | 0.48       | 1.613      | sg13g2_fill_1, 1.814  |
| ag_inv_1    | Y = !A                        | A Y VDD VSS    | 1.44       | 4.838      | sg13g2_inv_1, 5.443   |
| ag_inv_2    | Y = !A                        | A Y VDD VSS    | 1.92       | 6.451      | sg13g2_inv_2, 7.258   |
| ag_inv_4    | Y = !A                        | A Y VDD VSS    | 2.88       | 9.677      | sg13g2_inv_4, 10.886  |
| ag_buf_4    | X = A, data path              | A X VDD VSS    | 3.84       | 12.902     | sg13g2_buf_4, 14.515  |
| ag_clkbuf_4 | X = A, matched rise and fall  | A X VDD VSS    | 3.84       | 12.902     | sg13g2_buf_4, 14.515  |
| ag_clkbuf_16 | X = A, matched rise and fall | A X VDD VSS    | 11.04      | 37.094     | sg13g2_buf_16, 45.360 |
| ag_tiehl    | HI = 1, LO = 0                | HI LO VDD VSS  | 1.92       | 6.451      | sg13g2_tiehi and sg13g2_tielo, 7.258 each |
| ag_dpg      | PULS pulses high after each CLK edge | CLK PULS VDD VSS | 11.52 | 38.707     | none                  |
| ag_ndetsaff | pulsed latch, Q = D captured on each PULS pulse | D PULS Q VDD VSS | 15.84 | 53.222 | sg13g2_dfrbp_1, 52.62 (edge-triggered, with reset) |

ag_inv_1 has the kit inverter's devices (nMOS 0.74 um, pMOS 1.12 um, L = 0.13 um). ag_inv_2 and ag_inv_4 have two and four fingers of nMOS 0.74 um and pMOS 1.13 um, which is 0.9 % more pMOS than the kit inverters, because ag_inv_1 rises slower than it falls. Neither can be narrower, because two fingers at the 0.51 um gate pitch need 1.32 um of diffusion and 0.105 um of keep-out at each side, over three sites, and four fingers need more than five sites.

ag_clkbuf_4 has a first stage of 0.60 um and 1.13 um and a second stage of four fingers of 0.72 um and 1.13 um. Its rise and fall delays at tt differ by at most 4.8 % over loads of 5 to 60 fF and input slews of 20 to 200 ps, from the clkbuf bench in `signoff run` on the extracted netlist. The specification row clkbuf_skew allows 10 %. The bench (bench/clkbuf_skew.tcl) takes the cell, its loads and its input slews as arguments, runs the grid in one ngspice process and prints the largest skew, 200 |rise - fall| / (rise + fall), with the point where it falls.

ag_clkbuf_16 has a first stage of four fingers of 0.61 um and 1.13 um, a fanout of about four into an output stage of sixteen fingers of 0.67 um and 1.13 um, all on one diffusion strip. Twenty gates at the 0.51 um pitch need 10.2 um, so the cell is 11.04 um (23 sites) wide, against the plan's estimate of 9.6 um, and it has 40 devices. The X bar on track 4 is 0.29 um high, under the 0.30 um at which the wider Metal1 spacing applies. Its rise and fall delays at tt differ by at most 2.9 % over 20 to 250 fF and 20 to 200 ps, from the clkbuf16 bench, which the own row clkbuf16_skew holds within 10 %. In one-off runs of the same grid while the cell was sized (not part of `make`), the signed skew moved by about 5.7 % across the input slews at 20 fF, and the nMOS widths only shifted that band, so they centre it. The kit's sg13g2_buf_16 has a first stage of six fingers and 17.05 fF at its input. In a one-off simulation of both extracted cells at tt and 50 ps (not part of `make`), it is 15 to 25 % faster than ag_clkbuf_16 at 20 and 200 fF, and ag_clkbuf_16 takes 11.09 fF.

ag_buf_4 is the data-path buffer. Its first stage is one nMOS of 0.78 um and a pMOS of two 0.90 um fingers, whose second gate ends in the gap, and its output stage has four fingers of 0.74 um and 1.13 um. The first stage is sized so that the buffer is no slower than sg13g2_buf_4 at tt, 50 ps input slew and 5 or 20 fF (section 1.3). In one-off simulations of both extracted cells at those points (not part of `make`), the kit's own first stage (0.74 um and two of 0.84 um) made the cell only 1.7 to 2.2 % faster than sg13g2_buf_4, and the chosen sizes make it 4.2 to 4.7 % faster on both edges and both loads, for 4 % more input capacitance (4.27 against 4.11 fF simulated, or 4.29 fF against the kit Liberty's 3.70 fF).

ag_tiehl ties HI to VDD and LO to VSS with no gate on a rail. MP0 (pMOS 0.80 um) pulls HI up under the gate LO, and MN0 (nMOS 0.60 um) pulls LO down under the gate HI. That pair alone also rests with both devices off (HI low and LO high), so a diode-connected pMOS on HI (MP1, 0.80 um) and a diode-connected nMOS on LO (MN1, 0.60 um) lift HI and pull LO past a threshold from any start. Once the outputs rest, MP1 and MN1 have no drop across them, so most of the cell's 30.5 pW at tt is gate current. tests/tiehl.test starts the extracted cell from HI low and LO high at tt and ss and from both outputs at mid-rail at tt, and each run ends with HI above 98 % of VDD and LO below 2 %. It also compares the Liberty leakage at tt with a plain operating point of the extracted cell (within 5 %), because signoff's arcs check has no arc of ag_tiehl to simulate and does not simulate its leakage. The platform of the test block maps constants to ag_tiehl (section 6).

ag_fill holds the rails, the NWell and the pSD band of one site, so a gap of any number of sites keeps the row's wells and band unbroken. It is a SPACER in LEF and a dont_use cell of area only in Liberty, as ag_tap is.

ag_tap, ag_fill, the inverters, the buffers and ag_tiehl also pass signoff's logic, liberty, arcs and rebuilt checks at tt and ss (section 4). ag_dpg has no static logic, so its pulse bench stands in for logic and arcs (section 1.1), and it passes the liberty and rebuilt checks. ag_ndetsaff passes drc, lvs, pex, lef, original, logic, liberty, arcs and rebuilt at tt and ss. Its setup and hold tables follow the project's own definition, which signoff/agtile.toml states in `[models] differs`, so signoff does not simulate them, and the capture bench proves them on a group instead (section 1.2). The abutment check passes with every cell of the list, and a drawn array of tap junctions passes drc (section 2.1). Every row cell is placed and routed in a test block that passes signoff's routed check (section 6). ag_detsaff, the leakage, pulse and comparison benches, and the bank are still listed in signoff/pending under `unbuilt:`.

### 1.1 ag_dpg

ag_dpg makes the pulse that a group of flops captures on. CLK passes through a chain of three inverting stages to CLKD, and an AOI22 of CLK, CLKB, CLKD and CLKDB makes X, which is high while CLK equals CLKD, that is for about the chain delay after every CLK edge. A buffer and a two-finger driver carry X onto PULS, which rests low whatever CLK is. The devices are listed below (L = 0.13 um unless stated).

| stage            | nMOS                      | pMOS                         | path            |
|------------------|---------------------------|------------------------------|-----------------|
| CLKB inverter    | 0.40 um                   | 0.60 um                      | pulse start     |
| chain, 3 stages  | two stacked, 0.50 um each | 0.50 um, L = 0.25 um         | pulse width     |
| CLKDB inverter   | 0.40 um                   | 0.60 um                      | pulse end       |
| AOI22            | four of 0.80 um           | four of 1.00 um              | pulse start     |
| buffer XB        | 0.80 um                   | 1.13 um                      | pulse start     |
| driver PULS      | two of 0.60 um            | two of 1.13 um               | pulse start     |

The chain stages are off the CLK to PULS path, so they follow the leakage policy of section 5: nMOS devices are stacked at minimum length, and pMOS devices take the longer L. The devices that start the pulse keep minimum L.

The pulse width sets the hold time of every flop in the group, so the chain is sized to the narrowest pulse that still reaches full swing at the farthest flop at ss. The design load is the fixture of bench/dpg_pulse.sp: the group's Metal3 wire (four segments of 12 um at the kit platform's 1.54 ohm and 0.183 fF per um, with 6 ohm via stacks) and four flop PULS loads of four nMOS gates of 0.8 um and two pMOS gates of 0.6 um each, about 37 fF in all. The PULS gates of ag_ndetsaff must stay within one such load. In design runs on the schematic at ss (not part of `make`), chain pMOS of L = 0.20 um gave a peak of 94.1 % of vdd after the falling CLK edge, and L = 0.25 um gave 100.2 %. L = 0.25 um was therefore chosen. The flop's capture window at ss, with Q at its largest load, must fit inside the narrowest pulse below; the capture bench of ag_ndetsaff checks it.

The table below gives the pulse bench (dpg) on the extracted netlist, from `signoff run signoff/agtile.toml` at this commit. The peak is the rise of PULS above its level just before the edge, at the driver's pin and at each of the four flops, and the width is taken at 50 % of vdd at the farthest flop. The specification row dpg_peak asks for at least 95 % at both corners.

| corner | lowest peak (% of vdd) | width after rising CLK (ps) | width after falling CLK (ps) | rest level (% of vdd) |
|--------|-----------------------:|----------------------------:|-----------------------------:|----------------------:|
| tt     | 100.05                 | 242.3                       | 288.2                        | 0.0                   |
| ss     | 100.78                 | 391.3                       | 449.7                        | 0.0                   |

The pulse after the rising CLK edge starts one inverter (CLKB) later than the one after the falling edge: the middle entries of the Liberty put PULS up 0.252 ns after a rising and 0.202 ns after a falling CLK edge at tt. Both arcs are in the Liberty, as rising_edge and falling_edge timing groups, and each edge is timed by its own arc. The shortest CLK high and low times that still give two separate full pulses are written as min_pulse_width_high and min_pulse_width_low on CLK (0.494 and 0.440 ns at tt, 0.787 and 0.689 ns at ss).

The figures below are from lib/ as built by `make` at this commit. One ag_dpg serves a group of four flops, so a quarter of its leakage falls on each bit. The kit flop sg13g2_dfrbp_1 leaks up to 652 pW (tt) and 3177 pW (ss) in its worst state, by the kit's typ and slow Liberty.

| corner | CLK capacitance (fF) | leakage, CLK low (pW) | leakage, CLK high (pW) | worst state per bit of a group of four (pW) |
|--------|---------------------:|----------------------:|-----------------------:|--------------------------------------------:|
| tt     | 12.10                | 495.4                 | 465.7                  | 123.9                                       |
| ss     | 11.78                | 2479.6                | 2879.9                 | 720.0                                       |

The planted fault tests/faults/dpg_short_chain.patch cuts the chain to one minimum-L inverter in the schematic, the drawing script and the layout. The patched cell still passes drc and lvs, and signoff's fault check reports spec:dpg_peak failing with a peak of 0.03 % of vdd.

### 1.2 ag_ndetsaff

ag_ndetsaff is the NEWDET-SAFF of "Design of a New Power Efficient Explicit-Pulsed Dual Edge Triggered Sense-Amplifier Flip-Flop" (Section III), drawn as a pulsed latch on PULS. It captures D on every pulse, that is after both CLK edges of the ag_dpg that feeds its group. Its sensing stage uses the conditional precharge: SB is precharged only while D is low and RB only while D is high, so a node that already holds its value is not charged again. While PULS is high, SB is fed DB and RB is fed D, so a capture leaves SB = !D and RB = D. The fast symmetric latch makes QI = !(SB & QB) and QB = !(RB & QI), and PULS-gated pass devices write DI into QI and DB into QB. An output inverter drives the Q pin from QB, so the latch's own nodes carry only gates inside the cell and the pin load does not slow the latch. Two inverters make the DB and DI that the pass devices carry, so the D pin drives gates only. The devices are listed below (L = 0.13 um unless stated).

| group         | devices                                                                        | path                |
|---------------|--------------------------------------------------------------------------------|---------------------|
| D inverters   | DB: nMOS 0.60 um, pMOS 0.80 um. DI: nMOS 0.80 um, pMOS 0.90 um                 | D to Q              |
| precharge     | PC: pMOS 0.60 um on PULS. SB and RB: pMOS 0.60 um at L = 0.20 um               | off the D to Q path |
| pass stacks   | two nMOS each on PULS: 0.70 um into SB and RB, 0.50 um into QI and QB          | PULS to Q           |
| latch         | pMOS 1.00 um on SB and on RB, cross-coupled pMOS 0.30 um at L = 0.30 um, series nMOS 0.80 um | PULS to Q |
| keepers       | pMOS 0.30 um at L = 0.50 um gated by QI (QB), two stacked nMOS 0.30 um gated by DI and QI (DB and QB) | hold |
| output stage  | inverter from QB to Q: nMOS 0.80 um, pMOS 1.13 um                              | PULS to Q           |

While PULS is low, SB floats whenever D is high and RB whenever D is low. The SB keeper holds SB = !QI while D is high, and the RB keeper holds RB = !QB while D is low, each through a weak long-L pMOS and a two-nMOS stack that the precharge path overrides when D changes. Each pass path is a stack of two, so that with PULS low and D changed after a capture the full supply falls across two off devices. In design runs on the schematic (not part of `make`), single pass devices raised the leakage of the two states with D not equal to Q from 321 to 347 pW at tt. The PULS gates take 6.99 fF per flop (charge over a 0 to 1.2 V step at tt on the schematic), inside the 7.10 fF of one flop load of bench/dpg_pulse.sp. The SB and RB stacks are 0.70 um wide because a first drawing with 0.50 um stacks and 5.5 fF of RB wiring missed a 1 to 0 capture on the 242 ps pulse at tt. The nMOS of the DI inverter (MN1) is 0.80 um wide, against 0.60 um in the DB inverter, because in a 1 to 0 capture it sinks the 0 that the RB and QI stacks write together. At 0.60 um DI rose to 0.17 V within the narrow pulse at ss, 1.08 V and 25 C, the latch resolved only after PULS had fallen, and 4 of 8 mismatch samples of the early-D bench missed a capture.

The cell is 15.84 um wide (33 sites). Its internal nets between the device groups run on seven horizontal Metal2 lines, which its LEF lists as obstruction. The output inverter shares the latch's right source column, and QB reaches its gate on its own Metal2 line. SB, RB, QI and QB are labelled on Metal1 in the top cell, so the benches reach them on the extracted netlist.

The table below gives the figures of lib/ at this commit and of the hold bench (`signoff sim signoff/agtile.toml hold`, extracted netlist, which puts its test current into SB, RB, QI and QB). The kit flop sg13g2_dfrbp_1 leaks up to 652 pW (tt) and 3177 pW (ss) in its worst state, by the kit's typ and slow Liberty.

| corner | D cap (fF) | PULS cap (fF) | worst leakage, PULS low (pW) | worst leakage, any state (pW) | min_pulse_width_high on PULS (ns) | hold shift (% of vdd) |
|--------|-----------:|--------------:|-----------------------------:|------------------------------:|----------------------------------:|----------------------:|
| tt     | 2.57       | 6.25          | 400.2                        | 437.9                         | 0.215                             | 0.0161                |
| ss     | 2.48       | 6.05          | 1817.3                       | 1827.0                        | 0.288                             | 0.0270                |

Before the output stage, with Q on the latch node, lib/ at e1df08e gave in the same columns 314.5 and 348.3 pW at tt, 1336.4 and 1346.1 pW at ss, and min_pulse_width_high 0.238 and 0.334 ns. The output inverter adds its off device to every state. With a quarter of ag_dpg, the worst standby state per bit of a group is 524.0 pW at tt (80 % of the kit flop, against 438 pW before the output stage) and 2537.3 pW at ss (80 %, against 2056 pW).

Setup and hold of D against PULS falling are searched on the pulse that ag_dpg delivers, because the group's PULS has a slow RC tail that keeps the pass stacks on after its 50 % point, and an ideal ramp of the same width gave holds 45 to 104 ps too small (design review, finding 19). The characteriser runs the group of bench/dpg_pulse.sp with the corner's models, four extracted ag_ndetsaff in place of the fixture's modelled flop loads (D and Q high, 30 fF on each Q), and takes the narrowest and the widest of its four pulses at the far flop. At this commit these are 244.4 and 289.8 ps at tt and 393.3 and 451.3 ps at ss (50 % to 50 %). Each search scales the rising and the falling part of one of these pulses about its own 50 % point so that the fall takes the PULS slew of the table, and the larger result of the two pulses is written. The PULS slew index is the far-flop fall slew (20 to 80 %) times 0.25, 0.5, 0.75 and 1.0, that is 0.018 to 0.071 ns at tt and 0.028 to 0.114 ns at ss. Q carries the largest load (30 fF).

The modelled flop loads of bench/dpg_pulse.sp give a far-flop fall slew of 79.9 ps at tt and 125.5 ps at ss (the characteriser's pulse run at e1df08e), 12.8 % and 10.2 % slower than four extracted flops on the same wire (70.8 and 113.9 ps, the characteriser's pulse run at this commit). The fixture load takes 7.23 fF of PULS charge per flop at tt, against 5.96 fF for the extracted flop. Most of the difference is the kit model's default pre_layout=1 on the fixture's gate-only devices, which adds a layout allowance that the extracted devices (pre_layout=0) do not carry. It moves the tt slew by 14.5 ps. The flop's own extracted PULS wiring, which the fixture lacks, moves it back by 8.4 ps, and the set of real devices, half of them in off stacks, by a further 3.0 ps. The flop's stored state moves it by 0.1 ps. These splits are from one-off runs on the extracted netlists, not part of `make`. The index was taken on the fixture until this commit (0.08 and 0.125 ns), so the characteriser now runs real flops. tests/puls_slew.test runs both groups at tt and holds the ratio of the two slews (0.886 within 1 %), and it holds the characteriser's slew within 1 % of its own run of the real flops capturing 1. bench/dpg_pulse.sp keeps its modelled loads, which are the heavier of the two, as the specification bench of ag_dpg.

A setup or hold point passes only if Q crosses 50 % and reaches 90 % of its swing (10 % for a falling Q) each no later than 1.05 times its early-D time plus 2 ps, and then stays within 10 % of its rail to the end of the run. The early-D times are those of the setup search's top try on the same pulse. Holds are searched with D moved to the captured level at the written setup of that level and slews, because D that changes shortly before PULS rises leaves SB or RB partly precharged, and the latch then lets go of the old level more slowly. The bisection runs each try 1 ns past the pulse. Each written entry is then confirmed by one run that lasts 3 ns past the pulse, on the pulse that set it, and a failed confirmation steps the entry back by the search's resolution, up to 8 times. A hold or capture search whose bottom, the shortest try that its ramps allow, already passes ends there, and its value is that bottom, which passes. A setup search whose bottom passes is refused. At this commit none of the 96 entries was stepped back, and one hold search passed at its bottom (tt, D rising, narrow pulse, PULS slew 0.018 ns, D slew 0.35 ns), whose entry the wide pulse sets. build/char/constraints.txt lists the bisected and the confirmed value of each entry.

The table below gives the entries at the far-flop PULS slew (0.071 ns at tt, 0.114 ns at ss) and a D slew of 0.01 ns, from build/char/constraints.txt of `make` at this commit, with the pulse that sets each entry. The figures before the output stage and the 90 % rule, from build/char/constraints.txt at e1df08e, are in brackets (at 0.08 and 0.125 ns).

| corner | setup, D rising (ns) | setup, D falling (ns) | hold, D rising (ns) | hold, D falling (ns) |
|--------|---------------------:|----------------------:|--------------------:|---------------------:|
| tt     | 0.514 wide (0.419)   | 0.379 wide (0.633)    | 0.057 narrow (0.084) | -0.042 narrow (0.091) |
| ss     | 0.820 wide (0.662)   | 0.603 narrow (0.968)  | 0.268 narrow (0.172) | -0.066 narrow (0.290) |

With the output stage the latch nodes carry no pin load, so the slow capture of a falling D that set the longest setup before is gone, and the holds shrink, because Q no longer stalls near the latch threshold when D returns early. Four rows of the tables are not monotonic in PULS slew (the characteriser prints a note for each, one at ss and three at tt), the largest step back being 39 ps (the tt hold of a rising D at 0.35 ns: 0.115, 0.077, 0.090 and 0.130 ns). Their cause has not been found. The ss hold of a rising D at 0.01 ns rises steeply at the far-flop slew, to 0.268 ns against 0.069 ns one slew step lower, and sets the ss hold of the capture window below. In a one-off sweep of that point (ss, narrow pulse, not part of `make`), with D set early, a return from 0.10 ns after the PULS fall on keeps the capture, but Q's 90 % time still grows with later returns up to about 0.24 ns. The hold search sets D at the written setup, which already leaves Q's time near its bound, so it needs D held until its return no longer delays Q. The capture bench below checks the interpolated tables at the delivered slew.

The table below gives the window of D against CLK that timing analysis reads from the Liberty for a group, beside the kit flop. It is a reported figure, not a pass mark. `make capture-window` writes it with doc/capture_window.tcl, and tests/capture_window.test fails when it differs from what lib/ and the kit Liberty give.

<!-- capture window: begin, written by doc/capture_window.tcl -->

Written by doc/capture_window.tcl from lib/ and the kit's typ and slow Liberty (ps).

| corner | setup, CLK rise | hold, CLK rise | setup, CLK fall | hold, CLK fall | ag_ndetsaff window | sg13g2_dfrbp_1 setup | sg13g2_dfrbp_1 hold | sg13g2_dfrbp_1 window |
|--------|------:|------:|------:|------:|------:|------:|------:|------:|
| tt | 52.7 | 524.7 | 60.6 | 516.9 | 585.2 | 118.2 | -35.4 | 82.9 |
| ss | 79.4 | 969.5 | 103.1 | 946.2 | 1072.7 | 195.2 | -50.0 | 145.1 |

D and CLK slews are 50.0 ps. The PULS fall delay and slew of each CLK edge are ag_dpg's cell_fall and fall_transition at the group load of 33.8 and 33.0 fF (the PULS wire of bench/dpg_pulse.sp and four PULS pins). Setup is the larger of D rising and falling less that delay, and hold the larger plus it. The window is the larger setup plus the larger hold, over both CLK edges for ag_ndetsaff and the rising edge for sg13g2_dfrbp_1. Tables are read bilinearly and extended linearly past their grid, as timing analysis reads them.

<!-- capture window: end -->

signoff's arcs check would simulate setup and hold with PULS held high for nanoseconds, where the cell works with far smaller values, so signoff/agtile.toml states the definition above in `[models] differs` and signoff does not compare them. The capture bench (bench/capture) proves the tables in both directions instead, on one group of ag_dpg and four ag_ndetsaff at tt and ss, with D driven through ag_inv_1 and Q at 30 fF. It runs three patterns, each scheduled from the PULS falls and slews that it measures at every flop:
- capture: D set 20 ps before the Liberty setup and returned at the Liberty hold, on every bit and edge. A capture counts only if Q ends within 10 % of its rail and, where Q switches, crosses 50 % no later than 1.05 times its delay with D set early (from a probe run) plus 2 ps.
- setup short: at every bit, CLK edge and D value, D set 30 % of the D window (setup plus hold) later than the setup.
- hold short: the same cases with D returned 30 % of the window earlier than the hold.

Each short case follows a normal capture of the opposite value, so it starts from Q at the other rail, and a short case that still captures on time is counted as held. The run starts from a .nodeset of Q, QI and QB of every flop. The table below gives the figures of `signoff run signoff/agtile.toml` at this commit.

| corner | capture.missed | capture.short_held | capture.short_cases |
|--------|---------------:|-------------------:|--------------------:|
| tt     | 0              | 0                  | 32                  |
| ss     | 2              | 0                  | 32                  |

The locked row capture_missed and the own rows capture_short_held (at most 0) and capture_short_cases (exactly 32) hold these, except capture_missed at ss, which signoff/pending lists. Its two misses are bits 1 and 3 capturing a 0 on the first edge of the run, where PULS to Q is 579.0 and 579.4 ps against limits of 578.8 and 579.0 ps. That first pulse after the rested clock is 5.6 ps wider at the flop than the later pulses after a rising CLK edge (395.5 against 389.9 ps at flop 1 at ss, in the probe run of the capture bench in `signoff run` at this commit), the constraint tables are searched on the later pulses only, and the same captures on later edges pass. The bank's run of the bench is not built.

The early-D bench (bench/capture_early.tcl) judges the capture alone, with D far outside the tables, on one group connected as the test block connects it. A CLK ramp of 60 ps (20 to 80 %) drives ag_clkbuf_4, whose output carries 5 fF beside ag_dpg's CLK. PULS runs on the wire of bench/dpg_pulse.sp to four ag_ndetsaff, ag_inv_1 drives each D, and Q carries 30 fF at the first and last flop and 1 fF at the middle two. CLK has twelve edges 3 ns apart, and D changes 1.5 ns before an edge and holds until its next change. The first edge writes the start state over a .nodeset guess of the opposite value, and every later edge gives each bit one of the four cases (1 to 0, 0 to 1, 0 to 0 and 1 to 1), each after a rising and after a falling CLK edge. A capture is missed when Q is not within 10 % of its rail 50 ps before the next CLK edge. The bench also prints the slowest PULS to Q of the switching captures, from the 50 % PULS rise at the flop to the last 50 % crossing of Q, so that mismatch samples differ. The own row capture_early_missed holds the misses at 0 with nominal models at tt and ss, each at 1.08 and 1.2 V and at 25 and 125 C, and capture_early_mismatch holds them at 0 in each of eight mismatch samples (cornerMOSlv.lib section mos_ss_mismatch, seeds 1 to 8) at ss, 1.08 V and 25 C, where the 1 to 0 capture after a rising CLK edge has the least margin. The table below gives the figures of `signoff run signoff/agtile.toml` at this commit.

| point                            | models             | missed captures | slowest PULS to Q (ps) |
|----------------------------------|--------------------|----------------:|-----------------------:|
| tt, 1.20 V, 25 C                 | nominal            | 0               | 377.2                  |
| tt, 1.20 V, 125 C                | nominal            | 0               | 381.5                  |
| tt, 1.08 V, 25 C                 | nominal            | 0               | 489.1                  |
| tt, 1.08 V, 125 C                | nominal            | 0               | 476.5                  |
| ss, 1.20 V, 25 C                 | nominal            | 0               | 474.8                  |
| ss, 1.20 V, 125 C                | nominal            | 0               | 478.4                  |
| ss, 1.08 V, 25 C                 | nominal            | 0               | 643.5                  |
| ss, 1.08 V, 125 C                | nominal            | 0               | 616.5                  |
| ss, 1.08 V, 25 C                 | mismatch, seeds 1 to 8 | 0 in each   | 648.0 to 710.9         |

Every crossing of tt and ss with 1.08 and 1.2 V and 25 and 125 C was also run with eight mismatch samples each (seeds 1 to 8), in one-off runs of the bench that are not part of `make`. They used the extracted netlist of the drawing before MN1 was widened, with only MN1's width set to 0.80 um. No sample missed a capture, and the slowest PULS to Q was 711.0 ps, at ss, 1.08 V and 25 C.

The PULS slew index stops at the group's own slew. ag_dpg's Liberty allows loads up to 45 fF, which give a slower PULS than a group of four, so timing analysis would extrapolate the flop tables for such a group.

The latch keeps a PULS pass stack into each of QI and QB. The table below gives what each buys, from doc/pass_stacks.txt (`make pass-stacks` at this commit). Each run uses the extracted netlist of `signoff extract`, or a copy of it without the two devices of one stack and with every parasitic kept. PULS to Q is taken at a PULS slew of 0.12 ns with Q at 30 fF, and the capture window is the characteriser's min_pulse_width search for each D value. The leakage is that of the two states with D not equal to Q, PULS low.

| netlist          | corner | PULS to Q rise / fall (ps) | capture window, D high / low (ps) | leakage, D 0 Q 1 / D 1 Q 0 (pW) |
|------------------|--------|---------------------------:|----------------------------------:|--------------------------------:|
| extracted        | tt     | 358.6 / 329.1              | 210.0 or less / 214.6             | 362.4 / 400.2                   |
| extracted        | ss     | 555.8 / 510.3              | 279.1 / 288.4                     | 1440.6 / 1776.4                 |
| without QI stack | tt     | 388.7 / 317.1              | 228.4 / 210.0 or less             | 359.5 / 397.3                   |
| without QI stack | ss     | 608.6 / 486.9              | 311.4 / 265.3                     | 1421.3 / 1757.2                 |
| without QB stack | tt     | 398.2 / 345.8              | 210.0 or less / 219.2             | 359.5 / 397.3                   |
| without QB stack | ss     | 612.0 / 536.2              | 251.5 / 297.6                     | 1421.4 / 1757.1                 |

Without the QB stack, PULS to Q is 11 % slower rising and 5 % slower falling at tt (10 % and 5 % at ss), because the output inverter follows QB. Without the QI stack, it is 8 % slower rising and 4 % faster falling at tt (9 % and 5 % at ss), and the capture of a 1 is longer while that of a 0 is shorter. The Liberty keeps the longer capture window of the two D values, which the QI stack shortens by 6 % at tt and 7 % at ss and the QB stack by 2 % at tt and 3 % at ss. Each stack costs 2.9 pW at tt and 19.2 to 19.3 pW at ss in each state with D not equal to Q, under 1.5 % of the state. Both stay, as the plan keeps them.

The planted faults below change the schematic, the drawing script and the layout of ag_ndetsaff, and each patched cell passes drc and lvs. The table gives the check that catches each in `signoff run` at this commit.

| fault | patch | caught by |
|-------|-------|-----------|
| saff_no_keeper | tests/faults/saff_no_keeper.patch, SB keeper removed | spec:hold_shift, 120.6 % of vdd at ss |
| saff_swapped_pass | tests/faults/saff_swapped_pass.patch, DB into the QI pass stack and DI into the QB stack | arcs: with PULS high the two paths fight, and the tt leakage of !D&PULS&!Q is 161 uW against 437.9 pW |
| saff_swapped_pass_capture | the same patch | not caught: capture_short_held is 0 and capture_missed 0 at both corners, so signoff/pending lists the entry |
| saff_no_qb_pass | tests/faults/saff_no_qb_pass.patch, MN9 (the QB pass device on QB) removed | arcs: D to Q falls in 395.3 ps against the table's 508.8 ps at tt (40 ps slew, 10 fF) |

With Q behind the output stage, the logic check no longer sees the swapped pass stacks, because Q ends at its rail, and the capture bench misses no capture with them and holds no short case. The early-D bench captures every value with them too, at every crossing of tt and ss with 1.08 and 1.2 V and 25 and 125 C with nominal models, in one-off runs that are not part of `make`. Before the output stage, logic caught them with Q at 0.142 V against a limit of 0.12 V, and capture_missed with 4 missed captures at ss.

### 1.3 Beside the kit cells

The table below sets each combinational cell beside the kit cell of the same function at tt, from lib/agtile_tt_1p20V_25C.lib and the kit's typ Liberty. `make kit-table` writes it with doc/kit_table.tcl, and tests/kit_table.test fails when the table differs from what the committed Liberty gives.

<!-- kit table: begin, written by doc/kit_table.tcl -->

Written by doc/kit_table.tcl from agtile_tt_1p20V_25C.lib and sg13g2_stdcell_typ_1p20V_25C.lib.

| cell         | kit cell                    | load (fF) | rise (ps) | kit rise (ps) | fall (ps) | kit fall (ps) | input capacitance (fF) | kit input capacitance (fF) | leakage (pW) | kit leakage (pW) | area (um²) | kit area (um²) |
|--------------|-----------------------------|----------:|----------:|--------------:|----------:|--------------:|-----------------------:|---------------------------:|-------------:|-----------------:|-----------:|---------------:|
| ag_inv_1     | sg13g2_inv_1                |         5 |      43.8 |          41.5 |      40.5 |          39.0 |                   3.23 |                       2.87 |         78.5 |             82.5 |      4.838 |          5.443 |
| ag_inv_1     | sg13g2_inv_1                |        20 |      86.2 |          90.8 |      74.5 |          81.0 |                   3.23 |                       2.87 |         78.5 |             82.5 |      4.838 |          5.443 |
| ag_inv_2     | sg13g2_inv_2                |         5 |      33.3 |          31.0 |      31.5 |          29.9 |                   6.14 |                       5.67 |        157.8 |            164.8 |      6.451 |          7.258 |
| ag_inv_2     | sg13g2_inv_2                |        20 |      56.4 |          56.2 |      50.9 |          51.5 |                   6.14 |                       5.67 |        157.8 |            164.8 |      6.451 |          7.258 |
| ag_inv_4     | sg13g2_inv_4                |         5 |      28.0 |          25.9 |      26.8 |          25.5 |                  11.91 |                      11.22 |        315.6 |            329.6 |      9.677 |         10.886 |
| ag_inv_4     | sg13g2_inv_4                |        20 |      41.7 |          38.7 |      38.8 |          36.5 |                  11.91 |                      11.22 |        315.6 |            329.6 |      9.677 |         10.886 |
| ag_buf_4     | sg13g2_buf_4                |         5 |      74.3 |          90.9 |      66.4 |          80.3 |                   4.29 |                       3.70 |        364.8 |            382.8 |     12.902 |         14.515 |
| ag_buf_4     | sg13g2_buf_4                |        20 |      87.5 |         103.3 |      77.9 |          90.8 |                   4.29 |                       3.70 |        364.8 |            382.8 |     12.902 |         14.515 |
| ag_clkbuf_4  | sg13g2_buf_4                |         5 |      83.6 |          90.9 |      82.8 |          80.3 |                   2.97 |                       3.70 |        345.5 |            382.8 |     12.902 |         14.515 |
| ag_clkbuf_4  | sg13g2_buf_4                |        20 |      97.8 |         103.3 |      96.3 |          90.8 |                   2.97 |                       3.70 |        345.5 |            382.8 |     12.902 |         14.515 |
| ag_clkbuf_16 | sg13g2_buf_16               |        20 |      79.1 |          74.9 |      80.4 |          81.4 |                  11.09 |                      17.05 |       1350.2 |           1579.7 |     37.094 |         45.360 |
| ag_clkbuf_16 | sg13g2_buf_16               |       200 |     115.5 |         110.8 |     115.9 |         113.7 |                  11.09 |                      17.05 |       1350.2 |           1579.7 |     37.094 |         45.360 |
| ag_tiehl     | sg13g2_tiehi + sg13g2_tielo |         - |         - |             - |         - |             - |                      - |                          - |         30.5 |            115.9 |      6.451 |         14.515 |

Delays are cell_rise and cell_fall from the input at an input slew of 0.05 ns, interpolated bilinearly in slew and load within each table's grid. Leakage is the largest of a cell's leakage_power states rather than its cell_leakage_power, which the kit gives as the mean of the states. A cell without states gives its cell_leakage_power, and a row with two kit cells gives the sums of their areas and leakages.

<!-- kit table: end -->

The kit's tables of sg13g2_inv_4 and sg13g2_buf_4 step from 1 to 93.6 fF, and that of sg13g2_buf_16 from 1 to 374.4 fF, so the kit figures at these loads lie on a straight line across a wide step. By the kit's Liberty, ag_clkbuf_4 is 5 to 8 % faster than sg13g2_buf_4 on its rise at these points and 3 to 6 % slower on its fall. In a one-off simulation of both cells as `signoff extract` writes them (tt, 50 ps, 5 and 20 fF, not part of `make`), it is 7 to 18 % slower on both edges, because of its lighter first stage.

## 2. Template

The template numbers are held once, in tech/template.tcl. The site LEF (build/lef/ag_site.lef) is written from them, and the drawing scripts and the template check read them. The values below are final for the cells drawn so far.

| item             | value                                                                      |
|------------------|----------------------------------------------------------------------------|
| cell height      | 3.36 um, 8 Metal1 tracks of 0.42 um                                        |
| site             | ag_site, 0.48 x 3.36 um, CLASS CORE, SYMMETRY Y                            |
| cell abstract    | LEF CLASS CORE (ag_tap: CORE WELLTAP), SYMMETRY X Y, so rows can be flipped |
| rails            | Metal1, 0.28 um wide, centred on y = 0 (VSS) and y = 3.36 um (VDD)         |
| signal tracks    | Metal1 at y = 0.42 k um, k = 1 to 7                                        |
| pin access       | each signal pin covers at least two Via1 points at x = 0.24 + 0.48 i, y = 0.42 k (k = 2 to 6) |
| NWell            | x from -0.24 to W + 0.24 um, y from 1.62 to 3.70 um                        |
| pSD band         | x from -0.08 to W + 0.08 um, y from 1.62 to 3.36 um, the MASKHINTS_PSD property; ag_tap's has a hole (section 2.1) |
| nMOS region      | ndiff y from 0.27 to 1.31 um, single finger up to 1.04 um                  |
| pMOS region      | pdiff y from 1.93 to 3.06 um, single finger up to 1.13 um                  |
| gate contacts    | in the gap between the regions, on track 4 (y = 1.68 um)                   |
| side keep-out    | Activ 0.105 um, GatPoly and Metal1 (rails aside) 0.09 um from each side    |
| well ties        | only in ag_tap: nsd and nsc in the NWell, psd and psc on the substrate     |
| ag_tap           | N tie inside the band's hole; P tie 0.185 um from the sides and the VSS edge |
| tap spacing      | taps at most 36 um apart in a row, so no P+Activ lies over 18 um from an N tie (LU.a) |

Two numbers differ from the plan. The pMOS region ends at y = 3.06 um, not 3.09 um, because Magic grows pSD 0.30 um past a pMOS gate (pSD.i). From 3.09 um that pSD reached 0.03 um past the VDD edge, and where a flipped row put an ag_tap above the cell, the sliver failed pSD.b in the abutment check. The widest single pMOS finger is therefore 1.13 um. The P tie of ag_tap keeps 0.185 um from the sides and the VSS edge, because the pSD that Magic grows 0.03 um around it otherwise came within 0.31 um (pSD.b) of the next tap's, side by side and across a flipped row.

Magic 8.3.629 drops the value of MASKHINTS_PSD when it saves a cell. The drawing scripts therefore write the line back after every save (`string MASKHINTS_PSD x1 y1 x2 y2`, in units of 0.005 um), and the template check (tech/check_template.tcl) fails any leaf .mag whose band is missing, garbled or not the template's, and ag_tap's band where it is not the four rectangles around its hole, in any order. It also holds the hole to the rules of section 2.1. The same check fails a cell whose outline is off the site grid, and a signal pin whose Metal1 label covers fewer than two Via1 access points.

### 2.1 Band at the tap

ag_tap carries the band of every row cell, with an enclosed hole around its N tie, so the band runs on without a break along the VDD joint whatever the offset of the taps in two flipped rows. A tap without a band, as drawn before, left a gap in its row's band. Two such gaps across a flipped VDD joint, offset by s, left the band corners of the neighbours d = 0.96 - 2 x 0.08 - s um apart, and at s = 0.96 um they overlapped in a neck 0.16 um wide (pSD.a). The geometry of ag_tap is given below (um, cell coordinates, width 0.96 um).

| item        | before the repair                          | now                                                       |
|-------------|--------------------------------------------|-----------------------------------------------------------|
| pSD band    | none                                       | x from -0.08 to 1.04, y from 1.62 to 3.36, with a hole    |
| hole        | none                                       | x from 0.23 to 0.73, y from 1.93 to 3.05 (0.56 um²)       |
| N tie       | x from 0.11 to 0.85, y from 2.55 to 3.255, two contacts | x from 0.26 to 0.70, y from 1.96 to 3.02, three contacts |
| P tie       | x from 0.185 to 0.775, y from 0.185 to 0.68 | unchanged                                                |

The hole keeps these kit rules, pSD.a and pSD.d1 exactly at their limits:

| rule   | limit      | hole                                                         |
|--------|------------|--------------------------------------------------------------|
| pSD.a  | 0.31 um    | band 0.31 um above it (to the VDD edge) and below it; 0.23 um beside it, which with the 0.08 um margin gives 0.31 um at a row end |
| pSD.l  | 0.25 um²   | 0.56 um²                                                     |
| pSD.d1 | 0.03 um    | 0.03 um from the N tie on every side                         |
| NW.e   | 0.24 um    | N tie 0.34 um above the NWell's lower edge                   |

A taller hole than the plan's example (y from 2.45 to 3.05 um) holds a tie with three contacts instead of one. The band below it is then 0.31 um instead of 0.83 um, which is still legal on its own.

The table below gives the pSD across the VDD joint for two taps in flipped rows at an offset s, the upper tap to the right of the lower one. Widths and spaces are worked from the geometry above. Before the repair, the band had two pieces with the space d between them. Now it is one piece, and its narrowest part lies between the two holes, 0.62 um high where they overlap in x, or corner to corner where they do not.

| s (um) | before: pSD space or neck | pSD.a / pSD.b | now: narrowest pSD width | pSD space | pSD.a / pSD.b |
|-------:|---------------------------|---------------|-------------------------:|-----------|---------------|
| 0      | space 0.80 um             | pass          | 0.62 um                  | none      | pass          |
| 0.48   | space 0.32 um             | pass          | 0.62 um                  | none      | pass          |
| 0.96   | neck 0.16 um wide         | pSD.a fails   | 0.77 um                  | none      | pass          |

Two taps side by side leave 0.46 um of band between their holes, and a tap under an open VDD edge leaves 0.31 um above its hole. signoff's abutment sample meets tap offsets only by chance, so the array ag_tap_array (layout/arrays/ag_tap_array.mag, 52.80 x 10.08 um) holds every junction on purpose. Its row plan, layout/arrays/ag_tap_array.rows.tcl, has three rows of 110 sites:

| rows                    | junction                                                       |
|-------------------------|----------------------------------------------------------------|
| 0 and 1, across VDD     | tap over tap at offsets of -0.96, -0.48, 0, 0.48 and 0.96 um, each between row cells |
| 2, open VDD edge above  | taps at both row ends, two taps side by side, taps between row cells |
| 1 and 2, across VSS     | taps at several offsets, as the row plan falls                 |

The neighbours of the taps are ag_inv_1, ag_clkbuf_4, ag_dpg and ag_ndetsaff. The drawing script (layout/arrays/ag_tap_array.tcl, `make layout`) places the leaf cells with Magic's getcell. Before it draws, tech/array_plan.tcl reads each leaf's width from its outline and stops where the plan lacks one of the tap offsets, a tap at either end of row 2, two taps side by side or a tap between row cells. Its schematic, schematic/arrays/ag_tap_array.cdl, is written from the same row plan by tech/array_cdl.tcl, with every signal pin a net of its own.

signoff checks the array as a GDS that tech/array_gds.py (KLayout, run by `make views`) places from each leaf's own GDS in build/gds/, following the instances of the .mag, with the rail labels of its top cell. Magic's `gds write` of the hierarchical .mag is not used, because it adds pSD to the parent cell wherever the children's implants interact. With the band deleted from ag_tap and its tie as now drawn, that parent pSD filled both necks, and signoff's drc passed the array written so, in a run of the fault check made before the array was placed from the leaves' GDS. The same array placed from the leaves' GDS, as a block merges them, fails pSD.a at x = 26.40 and 37.92 um (s = +0.96 and -0.96 um), as the fault check of `signoff run` at this commit reports.

The array enters signoff/agtile.toml as a `[[cell]]` with `row = false`, the composed GDS as its layout, its own schematic and LEF (build/arrays/lef/, written by Magic from the .mag), and no Liberty. signoff then runs drc, lvs, pex and lef on it, and notes that it has no output, so logic and arcs have nothing to simulate. In `signoff run` at this commit the array passes drc. The planted fault tests/faults/tap_no_band.patch deletes ag_tap's band in the committed layout, and drc fails on the array (fault tap_no_band, caught by drc:ag_tap_array).

## 3. Layout sources

Each leaf cell is a committed layout/CELL.mag, written by its drawing script layout/draw/CELL.tcl through the helpers in tech/draw.tcl (`make layout`). The .mag records its generator in the `generator` property. Schematics of the leaf cells are hand-written CDL in schematic/, never extracted from the layout, and the array's is written from its row plan (section 2.1). `make` streams (`gds write`) and abstracts (`lef write`) each .mag into build/ with tech/views.tcl. The committed views in lef/, lib/ and verilog/ are copies (`make copy-views`) that signoff's rebuilt check holds equal to the built ones.

`make` also draws every leaf cell and the tap junction array again from their scripts into build/layout/ (`make redraw`), the array from the leaves drawn there. Two `[[rebuilt]]` entries hold layout/*.mag and layout/arrays/*.mag equal to these, so a script and its committed layout cannot part. The planted fault tests/faults/draw_coordinate_moved.patch moves one coordinate of ag_inv_1's drawing script by one 0.005 um unit, and the rebuilt check fails on layout/ag_inv_1.mag (fault draw_coordinate_moved).

## 4. Characterisation and models

The Liberty of every cell is the project's own, from tclsh driving ngspice 45 (char/char.tcl) on the flat netlists that `signoff extract` writes into build/extracted/, which are the netlists that signoff simulates. One Liberty file is written for each corner of the locked specification, for the whole library. Verilog models (char/verilog.tcl) are then written from the Liberty. The cells are characterised and signed off at the two corners of the table below, which span 1.08 to 1.2 V and 25 to 125 C. The figures hold at these corners, and nothing outside that range is verified.

| corner | models                      | supply | temperature | Liberty                               |
|--------|-----------------------------|-------:|------------:|---------------------------------------|
| tt     | cornerMOSlv.lib, mos_tt     | 1.20 V | 25 C        | build/lib/agtile_tt_1p20V_25C.lib     |
| ss     | cornerMOSlv.lib, mos_ss     | 1.08 V | 125 C       | build/lib/agtile_ss_1p08V_125C.lib    |

No Liberty, table or row of the specification covers a temperature below 25 C. One-off runs of the early-D bench (section 1.2) on the extracted netlists of this commit, not part of `make`, at ss and 1.08 V missed no capture at 0, -20 and -40 C with nominal models, nor at -20 and -40 C in any of its eight mismatch samples (seeds 1 to 8). Each of these was run a second time with VDD ramped from 0 over 0.5 ns and every node starting at 0, and missed none either. The slowest PULS to Q grew to 1090.4 ps (-40 C, seed 4), against 616.5 ps at the ss corner, so the ss Liberty does not bound the cell there. The bench refuses a run whose log says that gmin stepping failed on the way to its operating point, which source stepping then found. The nominal runs at -20 and -40 C and seeds 6 and 8 at both temperatures were refused so, and they were judged from their waveforms with the bench's own procedures.

The method is given in the table below.

| item              | method                                                                                     |
|-------------------|--------------------------------------------------------------------------------------------|
| runs              | one ngspice process for each arc and corner, over the whole grid in a `.control` loop (alterparam, reset, tran, meas), `set num_threads=1` |
| job pool          | one process for each core (AGTILE_JOBS overrides), each in its own folder under build/char/; any run that fails stops the characterisation |
| input             | a straight ramp of 0 to vdd, its 20 to 80 % time equal to the slew index                   |
| thresholds        | delay at 50 % in and out, transition from 20 % to 80 %                                      |
| grid              | slews 0.01, 0.04, 0.12, 0.35 and 1.0 ns by five loads for each cell, then a second run with a point added in the middle of the steeper segment wherever neighbouring slopes of a delay or slew table differ in sign or by more than five times, and the point between them lies more than 1 ps off the line through its neighbours |
| side inputs       | every side state in which the input switches the output is run, and the slowest entry is kept |
| pin capacitance   | input charge over one transition divided by vdd, at the middle point of the grid, rise and fall |
| internal energy   | charge from VDD over each half period times vdd, less the resting current over that time, less C vdd² of the load on a rising output |
| leakage           | each input state is settled by a 2 ns transient, whose end voltages become the .nodeset of an .op; the state is refused unless every output lies within 10 % of the rail that its function gives |
| cell_leakage_power | the worst input state, not the mean                                                       |
| max_transition    | the largest slew index of the input's tables                                                |
| max_capacitance   | the largest load index of the output's tables                                               |
| Verilog delays    | the middle entry (middle slew and middle load index) of cell_rise and cell_fall at tt, refused unless it lies within every corner's table |

ag_dpg is characterised as a pulse cell, with the differences given in the table below.

| item              | method                                                                                     |
|-------------------|--------------------------------------------------------------------------------------------|
| arcs              | a rising_edge and a falling_edge timing group from CLK to PULS; cell_rise is the CLK edge to PULS rising, cell_fall the same edge to the end of the pulse, both at 50 %. Each edge is timed after a clock that has rested at its operating point, as after a stop: the rising edge on the cell with CLK resting low, the falling edge on a second copy in the same run with CLK resting high. With CLK high for 1.2 ns before it falls, PULS rises 1.2 to 4.6 % earlier than the falling_edge cell_rise and ends 0.7 to 0.9 % earlier (the characteriser's run at this commit, both corners) |
| loads             | 4 to 45 fF; at ss a full pulse still reaches about 50 fF, and four flops with their wire take about 37 fF |
| full pulse        | every grid point must rest below 10 % of vdd before each edge and peak at least 95 % of vdd above that rest, or the run is refused |
| min_pulse_width   | the shortest CLK high and low phase that gives two separate full pulses at the largest load, bisected in 8 halvings of 0.25 to 1.5 ns at the slews 0.01 and 0.12 ns, keeping the longer of the two. Slower edges take longer than the phase itself and are not searched |
| internal energy   | the energy of both pulses of a running clock period (CLK rises, and falls 1.2 ns plus the ramp later), a quarter of it in each of rise_power and fall_power |
| leakage           | the states CLK = 0 and CLK = 1, each with PULS low                                         |
| Verilog           | PULS pulses high after each CLK edge, with a specify path for posedge and negedge CLK. The chain makes the ss tables lie wholly above the tt ones, so each delay of this cell is held to the range of its own (tt) table, and the ss library need only hold the table |

ag_ndetsaff is characterised as a latch on PULS, with the differences given in the table below.

| item              | method                                                                                     |
|-------------------|--------------------------------------------------------------------------------------------|
| group             | `latch (IQ, IQN)` with enable PULS and data_in D, Q function IQ                             |
| arcs              | D to Q with PULS held high (combinational, positive_unate), and PULS to Q rising_edge with D set 0.8 ns before PULS rises and PULS held high. On a group's pulse Q switches after PULS has fallen, so the group's CLK to Q is longer than ag_dpg's cell_rise plus this arc. In the early-D bench (section 1.2, `signoff run signoff/agtile.toml` at this commit) the slowest PULS to Q, Q rising at 30 fF, is 377.2 ps at tt, 1.2 V and 25 C and 616.5 ps at ss, 1.08 V and 125 C, 11 % more than this arc's cell_rise at 30 fF and the PULS rise slew of that capture at the flop (339.1 and 553.6 ps at 75.8 and 114.7 ps, linear between the grid points; the slews read from that run's waveforms) |
| loads             | 1 to 30 fF                                                                                  |
| PULS pulse        | setup and hold runs give PULS the narrowest and the widest pulse at the far flop of the group of bench/dpg_pulse.sp, with four extracted flops in place of its modelled loads, run by the characteriser at each corner, each edge scaled about its 50 % point to the table's PULS slew; the larger result of the two pulses is written (section 1.2) |
| setup_falling     | D against PULS falling, bisected in 7 halvings over PULS slews of 0.25 to 1.0 times the far-flop fall slew (four points) and D slews of 0.01, 0.12 and 0.35 ns, with Q at 30 fF; a point passes only if Q crosses 50 % and reaches 90 % of its swing each no later than 1.05 times its time with D early plus 2 ps, and then stays within 10 % of its rail; each written entry is confirmed by a run 3 ns past the pulse and stepped back until it passes |
| hold_falling      | D set at the written setup of the captured level and returned after the pulse, same grid and load, searched once the setups are confirmed; the same pass rule and confirmation |
| min_pulse_width   | min_pulse_width_high on PULS, the shortest PULS width at which Q settles within 10 % of the rail for both D values, at 30 fF and straight PULS ramps of 0.01 and 0.12 ns, the longer kept |
| leakage           | six states, PULS low with the four pairs of D and Q and PULS high with Q = D, each settled by a transient whose end voltages become .nodeset lines; a state is refused unless Q, QI, QB, SB and RB lie within 10 % of the rails the state gives them |
| Verilog           | Q follows D while PULS is high, with specify paths for D and posedge PULS, $setup and $hold against negedge PULS (the larger of the rise and fall middle entries) and $width on posedge PULS |

Each half period ends with the output within 2 % of its rail, or the run is refused. The loads are 1 to 80 fF for ag_inv_1, 2 to 160 fF for ag_inv_2, 4 to 320 fF for ag_inv_4, 2 to 250 fF for ag_buf_4 and ag_clkbuf_4, 4 to 600 fF for ag_clkbuf_16 and 4 to 45 fF for ag_dpg. ag_tiehl has no input, so it has no arc and no load grid. Its pins carry the functions "1" and "0" alone, as the kit's tie cells do, and its one leakage state is refused unless HI and LO lie within 10 % of their rails. The eleven cells take 299 ngspice runs at the two corners: 181 for ag_ndetsaff (two pulse runs on the group, 64 setup and 64 hold runs of the bisections, 13 confirmation runs, 32 runs of the capture window searches, and the arc and leakage runs), 76 for ag_dpg (72 of them in the min_pulse_width searches), six for each inverter and buffer (a leakage run, an arc run and a second run at a sharp bend at each corner) and two for each of ag_tap, ag_fill and ag_tiehl. Each run's time is written to build/char/times.txt. `make models` at 14c3e10 took 137.7 s of wall time in the characteriser with 8 job slots on the 8-core development machine (144.6 s at dba0826, before the output stage, the full-swing rule and the pulse run on real flops), and 434.3 s under `taskset -c 0,1` in `.ci/run` at 14c3e10, beside a second run on the other six cores (441.6 s at dba0826). The longest runs of the first are the ss D to Q loop of ag_ndetsaff (17.9 s), the two CLK to PULS runs of ag_dpg, each with its second copy whose clock rests high (16.8 s at tt and 17.8 s at ss), and the ss PULS to Q loop of ag_ndetsaff (15.5 s). The setups, their confirmations, the holds and theirs follow one another, so the latch searches take 18 rounds at each corner.

The table below sets the figures that need no interpolation beside those of the kit cells of the same function. They are taken from lib/ as built by `make` at this commit, and from the kit's sg13g2_stdcell_typ_1p20V_25C.lib and sg13g2_stdcell_slow_1p08V_125C.lib.

| cell         | corner | A capacitance (fF) | leakage, A low (pW) | leakage, A high (pW) | kit cell     | kit A capacitance (fF) | kit leakage, A low / high (pW) |
|--------------|--------|-------------------:|--------------------:|---------------------:|--------------|-----------------------:|-------------------------------:|
| ag_inv_1     | tt     | 3.23               | 37.5                | 78.5                 | sg13g2_inv_1 | 2.87                   | 43.5 / 82.5                    |
| ag_inv_1     | ss     | 3.11               | 131.9               | 475.0                | sg13g2_inv_1 | 2.70                   | 135.3 / 477.8                  |
| ag_clkbuf_4  | tt     | 2.97               | 345.5               | 221.2                | sg13g2_buf_4 | 3.70                   | 382.8 / 291.9                  |
| ag_clkbuf_4  | ss     | 2.86               | 2016.3              | 986.9                | sg13g2_buf_4 | 3.46                   | 2048.9 / 1257.5                |

signoff's arcs check simulates the tables again at one grid point and at sharp bends, the pin capacitance, every leakage state and the energy of each pin, and its logic check runs the Verilog and the Liberty function against the transistors. The figures that it does not simulate again (max_transition, max_capacitance and the choice of the specify entry) are compared with a separate ngspice deck and with crafted tables in tests/char.test and tests/verilog.test.

For ag_ndetsaff, signoff does not simulate setup, hold or min_pulse_width on PULS. The setup and hold tables are checked on the group by the capture bench in both directions (section 1.2), which runs each bit at the tables plus 20 ps and at 30 % of the D window short of them, so a table that were twice too large would leave short cases held, and one taken on the wrong D edge would miss captures. tests/char_saff.test runs min_pulse_width at 1.05 and 0.7 times its value at each corner (Q captures, and does not).

signoff simulates none of ag_dpg's Liberty again, because its pulse bench stands in for logic and arcs. tests/char_dpg.test therefore compares each kind of figure once with a second run or a sum: both CLK to PULS delays at the middle grid point with a separate deck (within 10 %), both delays and both slews of each edge after a stopped clock (CLK resting at its operating point before the edge) at the first, middle and last grid point of each corner against lib/ (within 5 % or 2 ps), the CLK capacitance with the charge of the devices that CLK drives, min_pulse_width with runs at 1.05 and 0.7 times each phase (two full pulses, and one merged pulse), and each leakage state with the sum of the device currents of the same .op (within 25 %).

## 5. Device leakage

The leakage policy rests on the off current of the kit's lv devices, which bench/device_leakage.sp measures at each corner of the specification (`make` runs it through bench/device_leakage.tcl into build/bench/device_leakage.txt). Each device is 1 um wide, with gate, source and bulk at its off rail and the drain at the other, so |Vds| is the corner's vdd. The table below is the output of that run at this commit, in pA per um of width.

| device       | L (um) | tt, 1.20 V, 25 C | ss, 1.08 V, 125 C |
|--------------|-------:|-----------------:|------------------:|
| sg13_lv_nmos | 0.13   | 23.9             | 176               |
| sg13_lv_nmos | 0.50   | 219              | 3080              |
| sg13_lv_nmos | 1.00   | 250              | 3510              |
| sg13_lv_pmos | 0.13   | 42.0             | 390               |
| sg13_lv_pmos | 0.50   | 4.67             | 221               |
| sg13_lv_pmos | 1.00   | 3.00             | 171               |

The nMOS leaks about nine times more at L = 0.5 um than at the minimum length at tt, and about 17 times more at ss, while the pMOS leaks about nine times less at tt and 1.8 times less at ss. Longer L is therefore used on pMOS devices only, and nMOS devices are cut in leakage by stacks at minimum L. The agtile architecture (section 4.4, Leakage policy) quotes 0.19 nA and 3.3 nA per um for the nMOS at ss. A one-off run of the same deck at ss with vdd set to 1.2 V, which is not part of `make`, gave 190 pA and 3.26 nA, so those figures are at 1.2 V, whereas the table is at the ss corner's 1.08 V.

## 6. Test block

The test block agtile_block proves that the cells place and route in a real block. It is a 4-bit dual-edge register in structural Verilog (block/agtile_block.v), placed and routed by OpenROAD-flow-scripts from the netlist, with no synthesis. The instances of the netlist are listed below.

| instance        | cell        | connection                                  |
|-----------------|-------------|---------------------------------------------|
| clock_root      | ag_clkbuf_16 | CLK to clk_root                            |
| clock_buffer    | ag_clkbuf_4 | clk_root to clk_buffered                    |
| pulse_generator | ag_dpg      | clk_buffered to puls                        |
| data_inverter   | ag_inv_1    | D[0] to bit0's D, so Q[0] holds !D[0]       |
| data_buffer     | ag_buf_4    | D[1] to bit1's D                            |
| data_inverter_2, data_inverter_4 | ag_inv_2, ag_inv_4 | D[2] through both to bit2's D |
| bit0 to bit3    | ag_ndetsaff | D, puls to Q[0] to Q[3]                     |
| id_tie          | ag_tiehl    | HI to ID[1], LO to ID[0]                    |
| tap, fill       | ag_tap, ag_fill | supplies only, beside those the flow adds |

tests/block.test holds the netlist to the cells of signoff/agtile.toml: a row cell with no instance fails it, as do a garbled netlist and a configuration without its cells list. The same check runs before every flow run.

The platform is written under build/platform/agtile by block/platform.tcl from the kit's ihp-sg13g2 platform of OpenROAD-flow-scripts. It takes the kit's technology LEF, layer maps and RC settings, and only agtile's LEF, Liberty (tt as typical, ss as slow) and GDS. Its own files are listed below.

| file            | content                                                                  |
|-----------------|--------------------------------------------------------------------------|
| config.mk       | site ag_site, ag_fill as the only filler, ag_tap and ag_fill dont_use, ag_tiehl HI and LO as the tie cells |
| make_tracks.tcl | Metal1 tracks at 0.42 um from the row edge, Metal2 at 0.48 um offset 0.24 um onto the site centres, the kit's tracks above |
| tapcell.tcl     | ag_tap in every row, so that each site lies within 37 sites (17.76 um) of a tap's middle, from `tap_max_gap` in tech/template.tcl |
| pdn.tcl         | Metal1 followpins 0.28 um wide, and a Metal4 and Metal5 ring 0.60 um wide in the core margin that carries the supply pins |

The kit's pdn.tcl draws followpins 0.44 um wide, which would leave 0.12 um to a wire on Metal1 track 1 or 7, under M1.b (design review, finding 9). OpenROAD's tapcell staggers the taps of alternate rows, and in rows of 38 sites it left the flipped rows with no tap, so tapcell.tcl places them row by row. The ring stays outside the core because ag_ndetsaff has Metal2 0.325 um from its rail centres, where the via pad of a strap on a rail would short to the Q pin or neck against an OBS (M2.b). In the first run, with Metal4 straps over the core, that shorted Q to VDD.

The block proves routing, not timing, and its netlist is placed as written. When ag_clkbuf_4 was the library's only buffer, OpenROAD's resizer took it for a clock buffer and every resizer call stopped with RSZ-0022. block/keep_netlist.tcl therefore marks every signal net dont_touch and takes the resizer and clock tree commands out of the floorplan, resize and CTS stages, and the clock tree is the netlist's own (CLK, ag_clkbuf_16, ag_clkbuf_4, ag_dpg, PULS). Whether the resizer now takes ag_buf_4 has not been tried. Tie fanout repair is skipped because the netlist instantiates its tie cell and every signal net is held, and antenna repair because the library has no antenna diode yet. OR_SEED is 1.

The results below are from `make block` at this commit, as the flow's 6_report.json gives them, except the 2-core wall time, which was taken at the commit that added ag_inv_2, ag_inv_4, ag_buf_4, ag_clkbuf_16 and ag_tiehl.

| figure                                 | value                              |
|----------------------------------------|------------------------------------|
| core                                   | 6 rows of 44 sites, 425.78 um²     |
| instances                              | 57: 19 cells with 7 ag_tap (6 from tapcell.tcl), and 38 ag_fill |
| instance area, taps included           | 364.49 um²                         |
| core utilisation (CORE_UTILIZATION 75) | 85.6 %                             |
| detailed route violations              | 0                                  |
| wall time on 2 cores                   | 40 s, with the platform already written |

At CORE_UTILIZATION 80 the rows shrink to 42 sites, and detailed placement fails to place ag_dpg (24 sites). Before the five cells joined, the block used CORE_UTILIZATION 80 in 5 rows of 38 sites, and failed at 85. `signoff run signoff/agtile.toml` passes routed on build/block/6_final.odb and .gds: every row cell is used as now drawn, the kit's KLayout deck finds no violation, and LVS matches 230 devices (4 x 31 in the flops, 40 in ag_clkbuf_16, 27 in ag_dpg, 11 in ag_buf_4, 10 in ag_clkbuf_4, 8 in ag_inv_4, 4 each in ag_inv_2 and ag_tiehl, and 2 in ag_inv_1). Timing, antennas and density of the block are not checked.

## 7. Building and testing

Two commands are needed:

| command     | what it does                                                                  |
|-------------|-------------------------------------------------------------------------------|
| `make`      | builds every view under build/: GDS, LEF, the netlists of `signoff extract`, Liberty, Verilog, the redrawn layouts, the device leakage table and the routed test block |
| `make test` | builds, runs the tcltests, prints signoff/pending, then runs `signoff run signoff/agtile.toml` |

`make test` fails when a tcltest fails or when signoff ends SIGNOFF FAIL. The tcltest runner (tests/all.tcl) runs each .test file of its folder, or of the folder it is given, in a tclsh of its own, and ends with a line `N passed, N failed`. A skipped test counts as failed and is named with its constraint, and so do a file that prints no tcltest summary or runs no test, and an empty folder. tests/runner.test runs it on the folders of tests/cases/runner/. .ci/run installs what the build uses and calls `make test`.

The project needs the machine's `signoff` command, with Magic 8.3, KLayout, Netgen and ngspice 45, OpenROAD-flow-scripts in FLOW_HOME (/opt/orfs/flow by default) with OpenROAD and Yosys, and the ihp-sg13g2 kit under PDK_ROOT. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason, which is not a sign-off.

## 8. Open items

signoff/pending holds every item that signoff runs and that is not met yet, under keys such as `agtile:spec:hold_shift`, and every part of the plan that is not built yet, under the project's own key `unbuilt:`. It is empty only when everything is built and met. doc/design_review.rst traces each finding of the design review to the test or run that covers it.

=====================================
agtile design review, findings traced
=====================================

1. Findings of the design review
================================

The plan was reviewed once before any design work, and eleven findings remained after merging. The table below gives, for each one, the failing case, its severity, the fix, and the test or run that covers it. Where that test belongs to a part that is not built yet, the part keeps its ``unbuilt:`` row in signoff/pending, named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - severity
     - failing case
     - fix
     - covered by
   * - 1
     - high
     - A bank row of tap, ag_dpg, four flops and tap puts the middle flops more than 20 um from an NWell tie, so LU.a fails the bank's DRC.
     - Rows are tap, ag_dpg, two flops, tap, two flops, tap. The tiler computes every gap from the drawn widths and stops past 36 um (``tap_max_gap`` in tech/template.tcl). PULS runs on Metal3 over the taps.
     - signoff drc on ag_bank16, and a tiler tcltest with a gap just past 36 um. Not built: ``unbuilt:bank:ag_bank16``.
   * - 2
     - high
     - A 3 by 3 constraint grid on the 520-device bank takes about an hour of CI on 2 cores, before signoff's own logic walk.
     - Bank setup and hold are scalar, bisected with every bit switching in one run. The bank's logic check has its own ``vectors`` and ``step_ns``. The bank part measures the real run times.
     - The CI time of the bank's landing. Not built: ``unbuilt:bank:ag_bank16``.
   * - 3
     - high
     - ag_dpg's stand-in bench had only a bank row to bind, and the bank does not exist when ag_dpg is signed off.
     - The locked row dpg_peak binds ag_dpg alone, into four flop PULS loads and a group's wire RC.
     - spec:dpg_peak on bench/dpg_pulse.sp, which drives ag_dpg alone into the wire and four flop loads. It passes at tt (100.05 % of vdd) and ss (100.78 %) on the extracted netlist.
   * - 4
     - high
     - A chain cut to one stacked long-L stage still gives a full pulse, and an even cut makes PULS rest high, which a bare lowest peak scores as a pass.
     - The fault replaces the chain with one minimum-L inverter. The peak is taken above the rest level before the edge, and is 0 where PULS rests above 10 % of vdd.
     - The [[fault]] dpg_short_chain (tests/faults/dpg_short_chain.patch), caught by spec:dpg_peak with a peak of 0.03 % of vdd. The bench's post script gives 0 to a node that rests at or above 10 % of vdd, and tests/dpg_pulse.test holds a rest level just past 10 %.
   * - 5
     - high
     - A bare .op on a latch with its pass devices off converges to the metastable point. The design review's own ngspice run at ss gave leakage about 23,000 times too high.
     - Each state is set by a short transient, whose end voltages are passed as .nodeset. The run is rejected unless Q, QB, SB and RB lie within 10 % of a rail.
     - The characteriser settles every leakage state with a transient and passes its end voltages as .nodeset to the .op, and refuses a state whose outputs are not within 10 % of the rail of their function. tests/char.test feeds it a state resting at half rail, which must fail. ag_ndetsaff's six states are settled the same way, with Q, QB, SB and RB checked against the levels of the state, and tests/char_saff.test holds a state with a node at half rail. The bank's leakage bench is not built: ``unbuilt:bench:leakage``.
   * - 6
     - medium
     - A falling_edge arc relabelled rising_edge is simulated on a rising edge and passes while the two edges agree within 5 %.
     - The fault names the liberty check, where the CLK fall to Q arc of that bit is then missing.
     - The [[fault]] for the relabelled arc. Not built: ``unbuilt:fault:bank_falling_relabelled``.
   * - 7
     - medium
     - SB floats only while PULS is low and D is high, so a hold bench run with D = 0 alone misses a missing keeper.
     - The hold bench runs D = 0 and D = 1 with Q = D, and both states with D changed after the capture, at both clock states.
     - spec:hold_shift on bench/hold, one group of ag_dpg and four ag_ndetsaff with every flop in all eight states, passes at tt (0.0161 % of vdd) and ss (0.0270 %) on the extracted netlist. The [[fault]] saff_no_keeper removes the SB keeper from the schematic and the layout, and signoff reports hold_shift failing at 97.1 % (tt) and 120.6 % (ss). The bank's run is not built: ``unbuilt:bench:hold_bank``.
   * - 8
     - medium
     - The kit's lv nMOS leaks more at longer L, so a long-L nMOS stack leaks several times a single minimum-L device.
     - Longer L on pMOS only. nMOS devices are cut by stacks at minimum L. The project measures the device table itself. The inverters and buffers lie on the data and clock paths and use minimum L throughout. ag_tiehl, a tie cell, also stays at minimum L, because none of its devices has a drop across it once its outputs rest, so most of its leakage is gate current.
     - bench/device_leakage.sp, whose table is in the README (section 5): at tt the nMOS leaks 23.9 pA per um at L = 0.13 um and 219 pA at 0.5 um, the pMOS 42.0 and 4.67 pA. spec:leak_00 to leak_11 are not built: ``unbuilt:bench:leakage``.
   * - 9
     - medium
     - The kit platform's pdn.tcl draws Metal1 followpins 0.44 um wide, which leaves 0.12 um to a track 1 wire on 3.36 um rows (M1.b).
     - The block's platform copy has its own pdn.tcl with 0.28 um followpins, the template's rail width.
     - signoff routed passes on the test block agtile_block (README section 6): the kit's DRC deck finds no violation in its GDS.
   * - 10
     - medium
     - A pSD band over ag_tap's N tie makes it P+Activ, so the NWell has no tie and LU.a flags every pMOS.
     - ag_tap draws no band. Its N tie starts 0.11 um from each side, 0.03 um (pSD.d1) clear of the 0.08 um of band that each neighbour brings in.
     - signoff drc and abutment, which pass on ag_tap, ag_inv_1 and ag_clkbuf_4, and the template tcltest, which fails an ag_tap that carries a band.
   * - 11
     - medium
     - A PULS Metal1 track running edge to edge meets a neighbour's pin 0.135 um away (M1.b), and signoff's lef check refuses an inner wire that ends on a row cell's side.
     - No signal joins by abutment. PULS is an ordinary pin that the tiler wires on Metal3. All Metal1 but the rails stays 0.09 um from the sides.
     - signoff lef and abutment, which pass on the three drawn cells. The PULS wiring is part of ``unbuilt:bank:ag_bank16``.

2. Cases from the second review
===============================

A second reading of the plan raised five cases, none of them simulated. Each concerns a part that is not built yet, so each stands in signoff/pending as an ``unbuilt:case:`` row that states the rule the part must keep. The table below gives each case and its row.

.. list-table::
   :header-rows: 1
   :widths: 4 40 30 26

   * - #
     - case
     - rule for the part
     - pending row
   * - 1
     - Setup bisected on capture alone accepts a late D that is still captured while PULS is high, but Q then switches well after the CLK to Q delay in the Liberty, so timing analysis is optimistic.
     - A setup point passes only if Q captures and CLK to Q stays within a stated few per cent of its early-D delay, for both edges and both D values.
     - ``unbuilt:case:setup_delay_bound``. ag_ndetsaff's setup and hold points pass only if Q crosses 50 % and reaches 90 % of its swing each within 1.05 times its early-D time plus 2 ps and then holds its rail, and bench/capture counts a capture later than 1.05 times that delay plus 2 ps as missed; the bank's is not built.
   * - 2
     - The pass devices write Q directly. With Q at the largest table load, a pulse sized at light load can end before Q has switched, and D returning just after the hold time lets the old value come back.
     - Capture window, setup, hold and capture_missed are run with Q at the largest Liberty load, with D changing back at the hold time after each edge.
     - ``unbuilt:case:capture_at_max_load``. ag_ndetsaff's capture window, setup and hold are searched at the largest load, and bench/capture on one group, with Q at 30 fF and D returned at the hold, misses no capture at tt or ss. The bank's run is not built.
   * - 3
     - The pass devices join the D net to Q, which holds the old value and the output load, so a real D driver is pulled back while every bench drives D from an ideal source.
     - D drives only gates inside the flop. Internal inverters feed the pass devices, and the capture window is measured with them.
     - Covered. ag_ndetsaff's D pin drives two inverters only, and bench/capture drives D through ag_inv_1; capture_missed passes on one group at tt and ss.
   * - 4
     - No shortest CLK high or low time is specified. A phase shorter than the chain delay cuts both pulses short, and one just over it merges them, and timing analysis accepts either.
     - The shortest CLK high and low times that give two separate full pulses and correct captures are characterised and written as min_pulse_width on CLK of ag_dpg and of the bank.
     - ``unbuilt:case:clk_min_pulse_width``. ag_dpg's Liberty has min_pulse_width_high and min_pulse_width_low on CLK (two full pulses); the bank's, with correct captures, is not built.
   * - 5
     - Scalar bank setup and hold measured at typical slews are optimistic for a slow CLK or D edge that the delay tables allow.
     - Setup and hold are bisected at the four extreme pairs of CLK and D slew, each search starting from the typical result, and the largest values are written.
     - ``unbuilt:case:constraint_slew_corners``

3. Findings on the drawn template
=================================

Two template numbers changed when the first cells were drawn and run through signoff's abutment check. Both are stated in the README's template table. A third finding, from ag_dpg, was resolved later in ag_tap's band (README section 2.1).

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - case
     - fix
     - covered by
   * - Magic grows pSD 0.30 um past a pMOS gate (pSD.i). With pdiff up to y = 3.09 um, that pSD reached 0.03 um past the VDD edge and failed pSD.b where a flipped row put an ag_tap above the cell.
     - pdiff ends at y = 3.06 um, so the widest single pMOS finger is 1.13 um.
     - signoff abutment on the three drawn cells, every pair and flip.
   * - The pSD that Magic grows 0.03 um around ag_tap's P tie came within 0.31 um (pSD.b) of the next tap's, side by side and across a flipped row.
     - The P tie keeps 0.185 um from the sides and from the VSS edge.
     - signoff abutment, ag_tap beside and across from itself.
   * - With ag_dpg 11.04 um wide, signoff's abutment sample placed two ag_tap cells corner to corner across a flipped row joint. The pSD bands that their neighbours bring 0.08 um past their sides then met in a neck 0.16 um wide, which failed pSD.a.
     - ag_tap carries the band with an enclosed hole around its N tie, so the band has no break at a tap (finding 17 below).
     - signoff abutment with every cell of the list; signoff drc on the drawn array ag_tap_array.

4. Findings of the review after the first central cells
=======================================================

The test block added one finding on a drawn cell.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - case
     - fix
     - covered by
   * - ag_ndetsaff has Metal2 0.325 um from both rail centres (an OBS at y = 0.325 to 0.525 um and the Q pin at y = 2.835 to 3.035 um). A via pad on a rail needs 0.14 + 0.21 = 0.35 um (M2.b), so a power strap via cannot land on a rail over the flop. In the first run of the block, the strap via stacks that pdngen laid on the rails shorted Q to VDD and made M2.a necks at the OBS corners.
     - The block's supply ring lies in the core margin, and the rails join it outside the core. The bank must place any strap over a tap or another cell with no Metal2 near its rails.
     - signoff routed on agtile_block. The bank's straps: ``unbuilt:bank:ag_bank16``.

A review of ag_dpg and ag_ndetsaff on their extracted netlists added seven findings. The table below gives what covers each one at this commit.

.. list-table::
   :header-rows: 1
   :widths: 4 48 48

   * - #
     - finding
     - covered by
   * - 17
     - Two ag_tap cells corner to corner across a flipped VDD joint leave a pSD neck of 0.16 um at some tap offset, whatever the band margin.
     - ag_tap carries the band with a hole from x = 0.23 to 0.73 um and y = 1.93 to 3.05 um around its N tie. signoff's abutment passes with every cell of the list, and its drc passes on ag_tap_array, which holds taps across a flipped VDD joint at offsets of -0.96 to 0.96 um, side by side, at row ends and under an open VDD edge. The fault tap_no_band, which deletes the band, fails drc on the array.
   * - 18
     - signoff simulates a latch's setup and hold with the enable high for nanoseconds, and a capture bench that judged Q's level only could not prove the tables.
     - ``[models] differs`` states the project's setup and hold in signoff/agtile.toml. bench/capture counts a capture only when Q is also no later than 1.05 times its early-D delay plus 2 ps, and runs 32 short cases. capture_missed, capture_short_held and capture_short_cases pass on one group at tt and ss.
   * - 19
     - The hold was searched on an ideal PULS ramp, while the delivered far-flop PULS has a slow tail and needs D held longer.
     - The setup and hold searches run on the far-flop pulse of the group of bench/dpg_pulse.sp with four extracted flops in place of its modelled loads, scaled over a PULS slew index of 0.25 to 1.0 times its own slew, and the holds are searched with D arriving at the written setup. The rows that are not monotonic in PULS slew are stated with their cause in the README (section 1.2). capture_missed passes at tt and ss.
   * - 20
     - A fault that narrowed the pulse below the flop's min_pulse_width_high on PULS still passed dpg_peak.
     - Not built. The pulse_width_margin row belongs to the ag_detsaff characterisation, which is not built (``unbuilt:cell:ag_detsaff``).
   * - 21
     - Neither pass stack decides much, so what each buys is not known.
     - doc/pass_stacks.tcl (``make pass-stacks``) runs PULS to Q, the capture window and the leakage of the states with D not equal to Q on the extracted cell and on copies without either stack, at tt and ss, and the README's pass stack table (section 1.2) is taken from doc/pass_stacks.txt. Both stacks stay (finding 28).
   * - 22
     - Setup to the PULS fall grows with the pulse width, so a setup searched on the narrowest pulse was late after a falling CLK edge.
     - Each setup and hold is searched on the narrowest and on the widest delivered pulse, and the larger is written. With the output stage, the wide pulse sets the setup of a rising D at tt and ss, and the narrow pulse that of a falling D.
   * - 23
     - The bank row with ag_dpg and two flops between the first two taps exceeds the 36 um tap spacing.
     - Not built. The row order tap, ag_dpg, tap, two flops, tap, two flops, tap is part of ``unbuilt:bank:ag_bank16``.

5. Findings of the review after the routed block
================================================

The second review of built work added eight findings. The table below gives what covers each one at this commit.

.. list-table::
   :header-rows: 1
   :widths: 4 48 48

   * - #
     - finding
     - covered by
   * - 24
     - With Q on the latch node, D at the Liberty setup and hold at once and 30 fF on Q left every flop of a group metastable at tt.
     - ag_ndetsaff drives Q through an inverter from QB, and its setup and hold points must reach 90 % of the swing on time and hold the rail, with each entry confirmed by a run 3 ns past the pulse. The capture bench's exact cases at both limits at once are not built yet.
   * - 25
     - The capture bench set its start state by .nodeset and refused a run before printing its counts.
     - Not built. The capture bench still starts from a .nodeset, now of Q, QI and QB.
   * - 26
     - Deleting one QB pass device passed hold and capture.
     - The fault saff_no_qb_pass deletes MN9 in schematic, drawing script and layout; signoff's arcs check catches it.
   * - 27
     - Strap vias on the rails broke M2.b against ag_ndetsaff's Metal2, and the bank plan drew straps on Metal2 over the rows.
     - Not built. The strap rule is part of ``unbuilt:bank:ag_bank16``.
   * - 28
     - With an output stage, the swapped-pass fault leaves only an internal level wrong, which the logic check does not see.
     - Both pass stacks stay, and the saff_swapped_pass entries were run on the output-stage cell. The README (section 1.2) and signoff/pending give what each check saw.
   * - 29
     - The bank's constraint search did not follow the whole pass rule.
     - Not built. The rule is part of ``unbuilt:bank:ag_bank16``.
   * - 30
     - A 3 ns tail on every bisection try would push the CI past its budget.
     - The bisection keeps a 1 ns window, and only each written entry is confirmed with the 3 ns tail. The characterisation times are in the README (section 4).
   * - 31
     - A clock buffer in one group row would move that row's taps.
     - Not built. The clock buffer slot is part of ``unbuilt:bank:ag_bank16``.
   * - 32
     - Found after the review: at ss, 1.08 V and 25 C under mismatch, a group missed 1-to-0 captures after a rising CLK edge.
     - MN1 is 0.80 um wide, and the rows capture_early_missed and capture_early_mismatch run the early-D bench.
   * - 33
     - After the review: ag_dpg's falling_edge arcs followed a rising edge by 1.2 ns; char_dpg-11.1 at 01d88cf put PULS 10.6 ps later after a stopped clock at ss.
     - Each edge is timed from a rested clock, as char_dpg-11 runs it.

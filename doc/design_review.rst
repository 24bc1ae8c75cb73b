gmcell design review
====================

gmcell is an ultra-low-gm transconductor on IHP SG13G2 whose input pair works in strong-inversion triode, and it is drawn by our library sevstack. This table follows each finding of "Design review of the gmcell plan" to its fix in "gmcell and the sevstack array compiler" and to the test or run that covers it.

The whole circuit is now netlisted from sevstack descriptions and simulated on the schematic (see "gmcell design note"). Only m1_pair is laid out, and the block is sized by hand in "Hand sizing of gmcell", which ``make hand`` wrote on 2026-12-22 from its own ngspice runs. m1_pair holds M1A and M1B as 2 x 52 segments of sg13_hv_pmos 1.2 um x 10 um in 13 ABBA rows, mirrored to BAAB on alternate rows, with one dummy at each row end and an n-well tie ring on vdd_gm. The run ``signoff run signoff/gmcell.toml --only drc,lvs,lef,pex`` of 2026-12-22 found m1_pair DRC clean, and LVS matched its 130 devices and 5 ports.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 14 24 14 26 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1. The enable edge overruns the boost budget.
     - A minimum sg13_hv inverter and 0.1 pF of switch gates charged in 1 ns draw tens to hundreds of uA at the enable edge.
     - Blocks boost_current at every corner, worst at ff_0.
     - The enable stage, the switches and the boost share one 2 uA budget at ff_0, built from long current-starved devices with a stated 1 us en edge.
     - Hand sizing, section "VB, VC and the enable path": the enable inverter of four 0.3/10 um segments a side draws 248 nA at its crossover at ff_0 and 407 nA at a 1 us edge without load. The startup bench now covers it at every corner where ngspice runs through (.ci/run of 2d3216e on two cores, 2026-12-23): i_boost_uA, the peak of the summed supply currents over six edges of 1 us each way, is 0.88 to 1.31 uA at the six corners that give a figure, under the 2 uA of the row, and 1.40 uA at ff_0 in a scratch run at vntol = 1e-8. The pull-ups of the power-down switches hang on enr, en inverted twice, since on en their gate capacitance drew 3.4 uA from the supply during the falling edge (doc/gmcell.md, section Enable and power-down).
   * - R2. The first enable edge can never settle.
     - With one final value taken at the end of the run, VC is pulled to vdd between the edges and the first edge never settles.
     - Blocks vc_settle.
     - Each edge is measured in its own on-window of at least 20 ms, and the later of the two times is reported.
     - benches/startup.sp holds six on-windows, each ending at the next falling edge of en, and benches/startup_post.py reports the latest settling time of the windows; tests/test_startup_post.py holds the case of two unequal settling times in both orders (.ci/run of 2d3216e on two cores, 2026-12-23).
   * - R3. The boost never ends at VTUNE of 0 or below.
     - A boost ended by a comparator never sees its error fall under the threshold at VTUNE of 0 or below, so up to 2 uA flows while the cell is on.
     - Lesser, since the case lies outside the tuning range.
     - The boost ends on a timer, alone or with the comparator, and the startup bench checks at 0 and -10 mV that its current returns to zero.
     - The boost ends on two timers that run down on copies of IB. The boost check of the startup bench at 0 and -10 mV requires the summed supply current to return within 2 nA of its end value and to end under 5 nA (.ci/run of 2d3216e on two cores, 2026-12-23: 0.86 to 4.97 nA at the window ends of the six corners that give a figure, sf_0 at 4.97 nA).
   * - R4. A supply difference adds to VSD1.
     - Any difference between vdd_gm and vdd_bias adds directly to VSD1, and about 100 mV of it turns M2 on in power-down.
     - Lesser while every bench joins the pins.
     - The crossing study moves one supply alone by 10 mV, and the datasheet states that the pins are joined at the cell.
     - Not covered yet: the crossing study is not built (sevstack:crossing_study).
   * - R5. VB settles slowly.
     - About 9 pF on VB driven by a diode of 8.3 nS gives a time constant near 1.1 ms and about 7 ms of settling from 0.5 V.
     - Lesser now, and blocks vc_settle if the boost leaves VB far off.
     - The boost pre-charges VB to within tens of mV, and the hand sizing reports the VB time constant at the lowest-IB corner.
     - Hand sizing, section "VB, VC and the enable path": at ss_70 and 10 mV, IB is 187 pA, VB carries 18 pF on 6.7 nS and tau is 2.7 ms (a 1 % current step gives 2.7 ms). Settling to 1 mV takes about 15 ms from vss and 9.2 ms from 30 mV below, so the larger M5 of R6 leaves the boost little room. The VB clamp of gm_bias puts VB about 3 mV under its final value within about 1.2 ms of the edge at tt_27, and the startup bench then gives vc_settle_ms of 8.36 to 14.38 ms at the six corners that give a figure, 9.46 ms at tt_27 (.ci/run of 2d3216e on two cores, 2026-12-23), so vc_settle stays open (gmcell:spec:vc_settle). In a scratch run of the branch at tt_27 and 10 mV (not a signoff run) the clamp held VB 3.0 mV under its final value until 5.4 ms after the edge. VB then overshot to 4.6 mV above, rang with a period of about 2.5 ms and stayed within 1 mV from 9.46 ms after the edge on. The hand sizing's single pole of 1.1 ms would bring 3 mV to 1 mV in 1.2 ms, where the run took about 4 ms after the clamp let go. The two differ by about three times because VB does not settle on its own pole here: it rings with VC in the servo loop. The settling-time measurement itself is checked against an exponential of known time constant in tests/test_startup_post.py.
   * - R6. The servo input pair spends the mismatch budget.
     - The servo input pair alone gives 0.44 mV of offset, and the whole replica path gives 0.62 to 0.90 mV against a budget of 0.6 mV.
     - Blocks mismatch_gm_ratio.
     - The offset budget is a root-sum-square of at most 0.4 mV over the replica path, which puts each servo input device at about 1,600 um2 or more.
     - Hand sizing, section "Offset of the replica path": 0.375 mV one sigma with servo inputs of 3,200 um2 each and M5 of 3,200 um2. The servo is built as a current-mirror OTA with NMOS inputs (doc/gmcell.md, section Servo OTA). Over 40 samples of the gm bench on the schematic the spread of gm at 10 mV is 3.49 %, about 0.35 mV of VSD1, and gm_ratio stays within 4.65 to 5.17 (signoff sim of 2026-12-22). The servo's input common-mode range is least at fs_0, where the inputs keep 327 mV of drain voltage at VTUNE = 10 mV and the tail at ss_0 keeps 2,216 mV at 50 mV (gm bench, figures ms1a_vds_mV and servo_tail_vds_mV). With 4 UT (94 mV at 0 C) needed by each, the range runs from about 1.13 V to 3.52 V, above the supply, to first order. The long Monte Carlo is not built (sevstack:monte_carlo).
   * - R7. The gm_ratio window narrows at a high ratio.
     - At the corner with a ratio of 5.23 the row's maximum of 6 is crossed at an error of only -1.55 mV, and mismatch is sampled only at tt_27.
     - Blocks gm_ratio on real parts at an extreme corner without showing in CI.
     - The error window is taken from each corner's own ratio, and the crossing study runs the 5.23 corner with the servo offset at -3 sigma.
     - Hand sizing, section "Offset of the replica path": the windows of the 14 solved corners, narrowest at ff_70 (1.57 mV), where the systematic error plus 0.5 mV for the servo plus 3 sigma overruns it by 1.9 mV (sevstack:gm_ratio_window). Not covered yet: the crossing study (sevstack:crossing_study).
   * - R8. The area estimate was low.
     - The kit's PCell boxes add up to about 34,000 um2 with rings and the larger servo, above the 30,000 um2 of the area row.
     - Lesser, since area is a stretch row.
     - None to the design, since the area row stays a stretch row and is reported from the layout.
     - Not covered yet: the gmcell layout is not built (sevstack:gmcell; area is a stretch row and gates nothing).
   * - R9. The body effect of M3B squeezes M2B.
     - With its source near 2.2 V over a substrate at vss, M3B needs a higher gate, which can push M2B out of saturation at VTUNE = 50 mV.
     - Can block gm_ratio and thd at ss_0.
     - The hand sizing computes the M2B headroom with model values at the output's peak and the worst corner, and the case stays as a row of the crossing study.
     - Hand sizing, section "Headroom of M2B at the output's peak": M3 was widened to 40/2.4 um, and at ss_0, 50 mV and 2.15 V of output the model leaves M2B 176 mV against the 138 mV it needs. The core deck has no operating point at ss_0 (sevstack:hand_core_ss_0), and at ss_27 it gives 217 mV. Not covered yet: the crossing study (sevstack:crossing_study).
   * - R10. LVS keeps the dummies.
     - A row-end dummy that shares diffusion with a stack node is kept by LVS, so a netlist without dummies does not match the layout.
     - Blocks sign-off of the first cell.
     - The netlister writes every dummy as its own kit device with its real connections, and each dummy of m1_pair stands on its own diffusion with all four terminals on vdd_gm.
     - tests/test_pair.py and the LVS of m1_pair cover the input pair. Not covered yet: gm_triode and gm_bias are not built (sevstack:gm_triode, sevstack:gm_bias).
   * - R11. gm_check cannot see a wrong segment count.
     - A reference chain built from the tiler's description is halved by the half_m1_segments patch together with M1, so gm_check passes.
     - Lesser, because gm_20mV still catches the patch.
     - The reference chain has a fixed segment count written in the deck and is biased at the probed VSG and VSD of M1A.
     - benches/gm_chain.sp holds the reference chain as a subcircuit of 52 sg13_hv_pmos 1.2/10 um segments written in the deck, and benches/gm_post.py solves four copies of it at the bias that benches/gm.sp probed. Its slope at tt_27 agrees with the chain solved inside the bench deck as before to 0.01 % (tests/test_gm_post.py). The gm_check item of the schematic passes at every corner. half_m1_segments is run by signoff on the schematic and must fail gm_20mV.
   * - R12. A boost on VC overshoots.
     - A 2 uA boost on the 6 to 13 pF of VC outruns a comparator biased at 1 nA, so VC reaches vss and takes about 16 ms to recover.
     - Blocks vc_settle.
     - The servo slews VC alone, and the bounded boost acts only on the VB node, clamped at a replica level.
     - Hand sizing, section "VB, VC and the enable path": VC needs 2.9 pC to come down from vdd and 26 pC to come back up from vss, 1.4 ms and 13 ms at the servo's 2 nA tail. The boost acts on VB only, clamped at a replica level, and VC is pre-charged to a replica level above its final value (R17). VC still passes below its final value, by 35.6 to 40.1 mV (.ci/run of 2d3216e on two cores, 2026-12-23, figure vc_undershoot_mV), while the VB clamp holds after the VC pre-charge has ended. This part of the fix is not met.
   * - R13. Half of 50 segments does not tile.
     - With 50 segments a side the fault's 25 segments make 12.5 ABBA units, so the Pair raises and the fault counts as uncaught.
     - Blocks sign-off, since a named fault stands uncaught.
     - The M1 count is a multiple of four, m1_pair.build() raises for any other count, and the Pair tiles half of it as 13 ABBA units.
     - Hand sizing, section "beta1 and gm": 52 segments of 10 um centre gm at 20 mV among the multiples of four, and m1_pair is built so. tests/test_pair.py covers the count check. The fault half_m1_segments gives gm_triode 26 segments a side and is run by signoff on the schematic (signoff/gmcell.toml).
   * - R14. A final value from the end of the run passes a slow tail.
     - A VC tail of 2 mV with a time constant of 50 ms settles in 1.2 ms against the end value but in 34.7 ms against the true one.
     - vc_settle can pass a cell that misses it.
     - The final value is an operating point solved with en high from the transient's end state, and the bench fails if the window's end differs from it by more than 0.1 mV.
     - benches/startup_post.py solves an operating point with en high from each window's end state and fails the run past 0.1 mV; tests/test_startup_post.py holds cases at 0.09 and 0.11 mV. In the .ci/run of 2d3216e on two cores, 2026-12-23 the check failed at fs_27, fs_70, sf_70, ss_0 and ss_27, where VC ends 0.24 to 0.42 mV from the operating point after 20 ms; at the six corners that give a figure the end error is 0.02 to 0.097 mV (ss_70).
   * - R15. The zero-current state is a valid DC solution.
     - With the boost off, an operating point can land where M1G, M2G and the VB diode carry no current, so gm reads 0.
     - Blocks binding rows at any corner where the operating point lands there.
     - A long-channel leaker into the M4G diode node, switched off by a mirror of ID1G, gives a start-up path in DC, and the gm bench prints ID1G.
     - gm_bias holds the leaker (doc/gmcell.md, section Start-up leaker). benches/gm_post.py prints the current of M1G at 10, 20 and 50 mV from chains set to the bias of M1G, and a current under 0.1 nA voids the run. tests/test_gm_bench.py and tests/test_gm_post.py hold cases at 1.5 and 2.2 mV of VSD on either side of that threshold, each VTUNE alone, and missing or garbled probes.
   * - R16. A boost ended on the servo error stops too early.
     - The servo error closes within microseconds while VB still needs 8 to 9.5 ms to come within 1 mV at VTUNE = 10 mV.
     - Blocks vc_settle at VTUNE = 10 mV.
     - The boost ends on the replica's current balance, or drives VB past its final value and ends on a timer.
     - Both pre-charges end on timers that run down on copies of IB, and neither looks at the servo error (doc/gmcell.md, section Start-up). The fault boost_ends_early runs both timers eight times faster and must fail make startup-check at tt_27: the loop then stays in its zero-current state and the live check fails. It was caught in the .ci/run of 2d3216e on two cores, 2026-12-23.
   * - R17. The servo cannot bring VC down from power-down in 10 ms.
     - With VC at vdd in power-down, M2G is off and the servo's input difference never exceeds VTUNE, so only about 0.25 nA of its 0.9 nA tail pulls VC down, and VC took 16.9 ms to come within 1 mV at tt_27 and 20 mV with VB held by a source.
     - Blocks vc_settle at every corner.
     - While the boost runs, VC is held at a replica level, vdd_bias less the VSG of an M2 replica carrying a copy of IB, about VTUNE above its final value.
     - gm_bias holds the pre-charge (MCR, MCS, MCW, MVC). The startup bench at 20 mV gives vc_settle of 7.72 to 14.38 ms at the six corners that give a figure (9.46 ms at tt_27, 14.38 ms at ss_70, where the clamp set for 10 mV leaves VB 47 mV low 1 ms after the edge) per window (.ci/run of 2d3216e on two cores, 2026-12-23). The case with the VC and VB load of three gm_triode cells is not in the CI deck (sevstack:startup_three_cells).
   * - R18. The one-segment enable pull-up spends most of the 2 uA on the falling edge of en.
     - A single 0.3/10 um pull-up drew 1.47 uA at ff_0 with a 1 us edge, against 0.5 uA for the enable path.
     - Leaves little of the 2 uA for the boost.
     - The enable stage returns to four series segments a side, the benches settle its inner nodes by nodeset, and the 2 uA is split as 0.85 uA for the enable path and 1.1 uA for the boost.
     - ME1 and ME2 are four series segments a side. The split was not measured apart: the startup bench gives the summed peak only (0.88 to 1.31 uA at the six corners that give a figure, under the 2 uA of the row, and 1.40 uA at ff_0 in a scratch run at vntol = 1e-8, .ci/run of 2d3216e on two cores, 2026-12-23). In scratch runs of the edges alone at ff_0 the peak during the falling edge was 2.12 uA before MPG was lengthened, most of it the discharge of MCG (doc/gmcell.md, section Enable and power-down). With the pull-down of enr split into a switch and an always-on stack, a scratch run of the whole bench at ff_0 gave 1.38 uA at the falling edge of en, where no boost runs, and 1.19 uA at the rising edge, where the boost starts. The first is the figure of the enable path with the pull-ups, and it misses its 0.85 uA share; the second holds the enable path and the boost together and is within the 2 uA of the row. No run separated the boost alone.
   * - Power-up with en high.
     - Neither pre-charge runs, and the cell starts on the leaker alone.
     - Start far slower than vc_settle allows.
     - en is held low until both supplies are up.
     - Stated in "gmcell design note", section Start-up. Not simulated.
   * - Rejected. VB settling of 0.3 s.
     - The time constant of 8 pF over 30 nS was written as 0.27 s, where it is 0.27 ms.
     - None, since there is no fault.
     - None is needed, and R5 already holds the VB time constant.
     - Nothing to cover, since there is no fault.

Checked without a fault
-----------------------

The design review found no fault in the vdd_gm current at VTUNE = 50 mV (5.1 nA typical and 6.1 nA worst) or in the thermal noise floor, and both agree with the scratch run in "gmcell and the sevstack array compiler", section Starting sizes. It found the headroom of M1, M2A, M3A, M4, M5 and the servo OTA's NMOS input sound and the sign of the local M2/M3 loop correct. Rule LU.a is on in the deck that signoff runs, and it caught the ring_removed fault in the signoff run of 2026-12-22, and a segment W of 1.215 um lies on the 5 nm grid and 1.25 % over the 1 % LVS tolerance. The kit's pmosHV PCell checks no maximum size, so sevstack checks the kit range in Stack and again before it calls ``klayout -zz``. A schematic THD run gave 0.139 % both at the default tolerances and at reltol = 1e-5, so the thd bench keeps the defaults. The flicker noise of M2 and the leakage of the M1 n-well at 70 C were not checked.

Cases from the second review
----------------------------

A second review of the plan raised three more cases, found by reading and not simulated. The startup bench and gm_bias are now built on the schematic, and the status column says what covers each case.

.. list-table::
   :header-rows: 1
   :widths: 20 28 18 34

   * - Case
     - Where it bites
     - Status
     - Rule when built
   * - Case 1. The startup bench passes a loop that never starts.
     - The nodeset from the end state finds the same dead solution, so vc_settle and boost_current both pass with VC near vdd.
     - Built: the live check of benches/startup_post.py, with cases in tests/test_startup_post.py, and the fault loop_left_dead, caught in the .ci/run of 2d3216e on two cores, 2026-12-23.
     - At the end of each on-window with VTUNE of 10 mV or more, the bench fails unless the M1G drain is within 1 mV of vtune and the M1G current matches the gm bench's live value.
   * - Case 2. The output stays dead after VC has settled.
     - At VTUNE = 10 mV the gate of M3B charges with only about 45 pA for over 4 ms more, while M4B pulls about 0.25 nA from iout.
     - Built: the output check of benches/startup_post.py, and the figure iout_settle_ms, which nothing gates, because the specification has no row for it and signoff refused a goal on a bench figure. It misses 10 ms (11.97 to 18.42 ms at the six corners that give a figure, .ci/run of 2d3216e on two cores, 2026-12-23; sevstack:startup_iout_settle). The gate of M3B is held at iout in power-down. The fault iout_stays_off is not caught: under it ngspice stops the startup run at tt_27 with a time step too small 40.5 ms into the run, before the output check can report (.ci/run of 2d3216e on two cores, 2026-12-23), and it stays as a listed miss (gmcell:faults:iout_stays_off).
     - The startup bench holds iout at vagnd and requires its current to settle within 10 ms of each enable edge, at VTUNE = 10 mV too, and the gate of M3B is pre-charged if needed.
   * - Case 3. gmcell has no enb port.
     - A gm_triode added to share vc and vb needs enb, and gmcell offers only en, which has the wrong polarity.
     - enb is a port of the gmcell netlist, and the benches load it with the real switches. The symbol, LEF and model are not built (sevstack:gmcell_enb_port).
     - gmcell brings out enb as an output in its port table, symbol, LEF and model, and every gm_triode that shares vc and vb connects to it.

Damage to the built m1_pair
---------------------------

A seeded draw of 36 random damages of nine kinds on the built m1_pair GDS (seed 20261222) went through ``signoff run signoff/gmcell.toml --only drc,lvs``, and DRC or LVS caught 35 of them. The one that passed both was a deleted row-end dummy. signoff drops shorted dummies from both sides before it compares, so its LVS still matched 130 devices while the layout held 129. The segment beside the hole loses the neighbour that the dummy gives it, so the pair is no longer matched as designed.

``make drawn`` now holds every segment and dummy of the built GDS against the cell's description and names the row and end of a missing one. The fault dummy_removed deletes the left dummy of the bottom row and must fail it in every signoff run. The draw of 36 was not repeated with the new check.

We ran a second draw of our own, 40 damages of ten kinds (seed 4242, four of each kind), through ``signoff run signoff/gmcell.toml --only drc,lvs`` and ``make drawn``. The kinds were a deleted or moved segment, a deleted, moved, grown or re-layered shape, an added Metal1 or Metal2 box, a deleted or moved port label, a dummy turned or mirrored in place, and a deleted ring or dummy-tie contact. DRC caught 12, LVS 18 and ``make drawn`` 8, and 26 in all. LVS hung on one moved segment (draw 7), which DRC and ``make drawn`` had already failed. Of the 14 that passed, four were dummies turned or mirrored in place. The kit cell is symmetric in active and poly, so nothing moved but the orientation, and ``make drawn`` now refuses a segment that is not turned by 90 degrees without a mirror. Those four GDS files fail it, and tests/test_drawn.py holds the case. The others were judged by reading the change of merged geometry:

- A Metal1 plate of 2.8 by 1.35 um added on one gate pad lies over the channel of one M1A segment. It changes no net, but it makes one of the 52 segments of a side differ from the others. No check of the project sees metal over a channel, and this stays open.
- A port label moved out of its pin box but still on the same net (vdd_gm) passes LVS and the lef item of signoff. It is a fault of the port view only.
- The rest change nothing of weight: a via pad under a wider column, an added box or grown track on one net, a poly pad grown into the kit poly, and one of the 964 ring contacts.

The same review found that the ring_removed fault also deleted the gate contacts of every segment. It now deletes only the ring's tie diffusion and the contacts on it, and still fails rule LU.a. Five inputs that the library accepted are now refused with a KitError before any PCell is drawn: a kit that is no name, a ring given by the name of its kind, a repeated port, a stack name that is no single netlist word, and a ring that does not suit its array (an n-well tie ring around NMOS, or a p-tap ring around PMOS). tests/test_inputs.py holds one case for each.

Probe of the library's inputs
-----------------------------

A probe of about 70 bad or odd inputs on 089fd51 found about twenty that crashed with a plain Python error and about fifteen that got through, seven of them into a wrong netlist or GDS. The kinds were nets that SPICE merges (gnd, nets that differ only in case, a cell named like a kit model), nets that nothing drives, bulks off their ring's net, a Single drawn past rule LU.a, partial output and counts without a bound. Each kind is now mended as a whole, as described in "sevstack arrays", section Refused inputs, and tests/test_inputs.py holds the issue's example and at least one more case of each.

We then ran a probe of our own, 171 library cases and 11 generator runs, on the repaired library. It found six more crashes (a 245-character cell name, a build folder that is a file, a PCell cache file that is empty or a folder, a quadratic count of 100,000 subcells and a generator whose describe() returns None) and twelve inputs accepted with a wrong result. The worst were a child and an ancestor of one name, which ngspice reads as one subcircuit with a warning and exit status 0, and arrays whose gate shares a net with a drain, a source or the other gate. The drawing gives each gate its own column, so a diode-connected Single came out as four nets in the GDS against three in the netlist. A connect() after route(), or a changed Stack, split the GDS from the netlist too, and the standard and IO cells of the kit were missing from the names a cell may not take. All of these are now refused or mended. A third run of the probe, on dba45da, found no crash and no wrong result. We read the six cases that it still flags one by one. The inner-net message names both spellings, the two files left are PCell segments cached by a route() that was legal before the refused step, '~' is expanded (the probe marks that case as suspect whatever it finds), an empty cache file is drawn again by design, and the drawn check exits 1 with a message that names describe(). The same probe's DRC runs found 888 off-grid contacts on a ring of W = 6.605 um, which is legal, and the ring contacts and gate pads are now snapped to the grid.

Measured CI times
-----------------

CI must end within 60 minutes on a 2-core machine. The times below come from ``.ci/run`` on a clean clone of 2d3216e on 2026-12-23, held to two cores with ``taskset -c 0,1`` and run with an empty HOME. It passed in 2,283 s with SIGNOFF OPEN. Bench times are from ``make bench-times`` on that run's folders, and the wall time of a bench group is about half the sum of its runs, since signoff runs two at a time. The earlier figures of c310450, before the startup and thd benches joined, are kept in the last column where they differ.

.. list-table::
   :header-rows: 1
   :widths: 26 18 34 22

   * - Step
     - Budget on 2 cores
     - Measured (2d3216e)
     - Measured (c310450)
   * - make gmcell, make test, make drawn
     - 2 min
     - 15 s, 77 s of pytest (485 cases), 78 s in all and under 1 s
     - 21 s, 41 s (253 cases) and under 1 s
   * - DRC, LVS and extraction of four cells
     - 10 min
     - 28 s for m1_pair, the only cell laid out
     - 13 s
   * - gm at 15 corners and 40 samples
     - 3 min, at most 25 s a run
     - 326 s of runs. 3.7 to 10.2 s a run at 12 corners, 4.3 s median and 6.2 s most over the 40 samples, 26.8 s at ff_70, 29.7 s at sf_0 and 30.1 s at ss_0, where the search falls back to dynamic gmin stepping (sevstack:gm_run_time_ss_0)
     - 214 s of runs
   * - startup at 15 corners
     - 12 min, at most 90 s a run
     - 2,248 s of runs. 167 to 209 s for each run that goes through, and 7.9 to 121 s where ngspice stops (sevstack:startup_run_time)
     - not built
   * - thd at 15 corners
     - 8 min, at most 60 s a run
     - 471 s of runs, 19.2 to 59.0 s a run
     - not built
   * - noise and pd
     - 1 min
     - noise 3.0 s, pd 3.1 to 4.6 s a corner and 55 s in all
     - noise 2.0 s, pd 33 s in all
   * - spec group in all
     - 
     - 1,555 s
     - 126 s
   * - faults
     - 10 min
     - 630 s for nine faults, four of them a startup run at tt_27 each
     - 94 s for five faults
   * - whole CI
     - 46 min
     - 2,283 s (make signoff 2,187 s)
     - 286 s

The startup group runs over its 12 minutes (about 19 minutes of wall time) and the faults over their 10 minutes, and the whole run stays within the 60 minutes of CI but over the 46 minutes of the plan's split.

Before this bench was reworked, a run of 2026-12-23 on two cores spent 2,052 s in the spec group alone, because each gm run made two full operating-point searches of 25 to 30 s.

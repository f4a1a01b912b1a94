Design review
=============

The plan was reviewed before design work by reading and hand calculation, with no simulation. Each finding below has its failing case, its severity, the fix now in the design, and the run or test that covers it. A second reading of the plan added cases C1 to C5. A review of the landed macro, run from a clean clone at three corners and at points off them, added D1 to D10, and a review of the drawn core added E1 to E8, of which E1, E2, E3, E6 and E7 are answered here.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The search ends on its last two trials, which need not bracket 250 MHz. With fb = 236.6 MHz it ends on code 3 (-1.3%) where code 4 gives +0.04%, and code 0 is never tried.
     - high
     - The last kept and the last rejected trial are the bracketing pair. Both distances from 256 are stored and the nearer wins. One more window measures code 0 when nothing was kept.
     - trim rows (freq, trim_step) at every corner. The logic bench (benches/logic_tb.sv, rows trim_search and trim_search_cases) runs the search against the model's ring at fb = 172, 186, 236.6, 237.4 and 249.9 MHz and at both ends of the range. The planted fault nearer_reversed is caught there.
   * - R2
     - Width and overlap were budgeted apart, but both follow one skew s. A 10 ps gap gives a 285 ps width, a zero gap a 31 ps overlap.
     - high
     - One budget. s aims at a 3 ps gap and spreads ±25 ps over corners.
     - pulses bench (width and overlap rows) at every corner.
   * - R3
     - DG falls through the NOR's series PMOS where CG1 rises through the NAND's series NMOS. With comb_or sized like comb_and, the two DG overlaps gain about 50 ps at ss_cold.
     - high
     - comb_or is sized edge by edge against comb_and with the same pin capacitance.
     - overlap rows (all six pairs) at every corner. The pulsegen block bench prints s for every pair.
   * - R4
     - In one row, DG's inputs leave shifters about 100 µm apart, which adds 40 to 80 ps to one DG edge. The crossover cannot match the other links.
     - high
     - Folded ring, stages 0 1 2 over 5 4 3, each shifter beside its stage.
     - phasegen drawn and extracted (layout/phasegen.tcl). Pb0 and P5 leave the same end of the core. Overlap rows on the extracted core at every corner. The wires from the core to the combiners are still estimated in sictap_core.
   * - R5
     - The unstarved PMOS share of each stage delay compresses the trim range, and the reference moves with its resistor corner. At the crossings fb leaves the 135 to 244 MHz window.
     - high
     - f(I) of one loaded stage measured at ss_cold and ff_hot before u and the reference were chosen (doc/failures.md). PMOS loads starved through ptail where the fixed share exceeds about 10%.
     - trim rows (freq, trim_step, trim_range_low, trim_range_high) at every corner. The crossing runs are not yet recorded.
   * - R6
     - A counter cleared in the ring domain needs ring edges. A stalled ring leaves a stale count and the search ends with done and a wrong code.
     - medium
     - Gray counter that is never cleared, sampled at both ends of the window. A count below 64 ends the search with error high, done low and retention unchanged.
     - trim bench (the search sees a stopped ring as 0 MHz). Logic bench cases with the model's ring stopped and with clk_ref stopped, and the reset test (row reset_unknowns) with the ring stopped and running.
   * - R7
     - en falling 100 ps into CG3 gives a 100 ps runt, and the clamps race P against Pb. The wake release on p0 can give a runt CG5.
     - medium
     - en_h changes only on a falling edge of one ring phase, on wake, power-down and busy. Clamps and tail shut one ring cycle after en_h falls. The phase is p1 (7T/12), not the plan's p3, because pgate's 1.1 ns delay at ss_cold put a p3 edge on CG1's rise (doc/failures.md).
     - wake bench, power-down entered inside CG1, CG3 and CG5. Own row wake_runts (pulses narrower than 293 ps) must be 0.
   * - R8
     - clk_ref toggling in power-down through a clock gate and flops costs 0.7 to 2.4 µA against 2 µA.
     - medium
     - clk_ref enters through sky130_fd_sc_hd__lpflow_inputiso0p_1 with SLEEP from power-down and nothing ahead of it.
     - standby bench at ff_hot with clk_ref running into the isolation cell, the synthesised logic in retention as the kit's cell transistors.
   * - R9
     - Eight ngspice starts per pulses run, each reading the kit, put CI near 115 CPU-minutes.
     - medium
     - One ngspice session in pipe mode per command bench, models loaded once through signoff's header.
     - Bench CPU times and CI's whole time in the README.
   * - C1
     - en falls in mid-search. The isolation cell stops clk_ref, so busy and the trial code freeze, and the next wake runs on trial codes with en_h held low for tens of microseconds.
     - high
     - en low clears the search state asynchronously, so busy drops and the retained code is selected. The release is synchronised to the gated clock.
     - Logic bench case with en dropped mid-search and woken again.
   * - C2
     - pgate has no reset and reaches power-down only on p3 edges. Powered up in the running state with the ring latched, it never clamps and the bias draws hundreds of µA.
     - high
     - rst_n reaches pgate and asynchronously forces en_h low, the clamps on and the tail off.
     - startup bench reset case (pgate storage set to running, en low). Own rows reset_parked_enh (en_h at most 0.3 V) and reset_parked_current (at most 2 uA).
   * - C3
     - A polarity slip that pulls DG low in power-down, or a first CG1 pulse cut by a late en_h, passes every bench.
     - medium
     - The wake bench judges the parked levels through every power-down and every pulse around entry and release.
     - Own rows wake_parked (CG above 10% or DG below 90% of VDDH while powered down) and wake_runts, both must be 0.
   * - C4
     - If busy also shut the clamps and tail, the search would count a stopped ring and end in error.
     - high
     - busy lowers en_h only. Clamps and tail follow en alone.
     - pulses and wake benches simulate every visited code with busy high and count ring_clk.
   * - C5
     - With start a level, start held high after done starts another search at once, and every wake searches again.
     - medium
     - One search per assertion. start must be seen low after a search began before another can begin, across power-down too.
     - Logic bench case with start held high, also across a power-down.
   * - D1
     - After CG5 falls every gate stays below VDDH/2 for 40 ps at tt, 47 to 50 ps at ss_cold and 110 ps with slow devices at 85 C, so the function row fails at ss_cold.
     - high
     - The 3.3 V rising and falling edges are balanced through the shifter, combiners and drivers, and comb_or is sized edge by edge (doc/failures.md, drain-gate handoffs). pulsegen_blk prints every handoff.
     - function and wake rows at every corner. pulsegen_blk at the four corners and ten crossings (doc/crossings.md).
   * - D2
     - Slow devices at 1.62 V, 85 C and VDDH 3.0 V give 284 ps widths, 62 ps under T/12.
     - high
     - Sizing at that point. The locked corners gain ss_hot.
     - width, spread and overlap rows at ss_hot.
   * - D3
     - At ss_hot the search ends at code 63 and 240.6 MHz. fb spreads about 1.85 : 1.
     - high
     - fb's spread was measured by cause. The resistor corner dominates, and a VDD/R reference would add a supply term to this ring, so the VGS/R reference stays with a short Msense that tracks process, re-centred (doc/failures.md, trim range). The range rows hold at the four corners with about 0.6% margin, not the 244 and 256 MHz aimed at.
     - trim rows at every corner. Trim bench at ten crossings (doc/crossings.md) and with five mismatch samples at ss_hot and ff_hot.
   * - D4
     - The spread under mismatch is 36.9 ps in the macro and 9.6 ps in pulsegen_blk, so most of the width sigma is the ring's own.
     - high
     - A study that draws one device group at a time (doc/failures.md) finds the ring's loads and the shifters dominant. Growing the loads at constant W/L costs 31 to 38% of frequency, so the stage is unchanged. Still open.
     - spread_mismatch (pending).
   * - D5
     - DG at power-down entry is never judged, and comb_or's enable inverter is small against its pull-up.
     - medium
     - The wake bench judges all six outputs from en_h's fall and counts DG among the runts. comb_or's enable inverter is 3.0/10.
     - wake_parked and wake_runts at every corner. pulsegen_blk's gating case (en_h at its latest) at every corner and crossing.
   * - D6
     - pgate's enable shifter at 1.62 V against VDDH 3.6 V may release late.
     - medium
     - The shifter's pull-down of shiftx is 8 um.
     - pgate_blk and the wake bench at ss_cold_hv (doc/crossings.md).
   * - D7
     - en_h reaches 2.4 V when VDDH ramps without VDD.
     - high
     - An always-on bleed on shiftx makes en_h low the only stable state without VDD.
     - unpowered bench (VDD absent, ramping under reset, and lost while running) with own rows unpowered_enh, unpowered_cg, unpowered_dg and unpowered_running at every corner.
   * - D8
     - A retained code drifts with temperature and supply, so a wake after a warm-up or an IR drop may leave the window.
     - medium
     - The datasheet gives the drift of the searched code in %/V and %/K at each corner, from the model with the parameters that the model bench extracted there.
     - doc/datasheet.md (make datasheet), model bench at every corner.
   * - D9
     - CI took 52 minutes and about 340 CPU-minutes at three corners.
     - high
     - The command benches share one start procedure, and visited codes run with a 20 ps step, which moves the frequency by under 0.05%. The search stays on the whole core, because a separate deck would draw another mismatch sample.
     - CI's own time line and the README's bench times.
   * - D10
     - The specification's make targets fail as typed or are missing.
     - medium
     - make sim takes a process or a corner and moves the point, make mc runs a block's bench over samples. make layout draws phasegen in Magic, and make drc lvs pex run signoff's checks of signoff/phasegen.toml.
     - tests/test_targets.tcl. make trim runs the logic bench and make datasheet writes doc/datasheet.md.
   * - E1
     - Each ring node of the first drawing carried 9.7 to 10.5 fF of wiring and the shifter's input, while eleven tap buffers drove nothing, so the search ended at code 63 at both slow corners and at code 59 at tt.
     - high
     - Every shifter hangs on the tap buffer of its phase, and a ring node carries only its stages and one buffer input. The tap load was taken apart by contributor from the extracted netlist (scripts/tapload.tcl) and budgeted at 3 fF of wiring and 0.3 fF to the complementary tap (doc/failures.md, tap load). The redrawn core misses that budget (11 to 12.5 fF, 1.3 fF to the complementary tap), so the slow corners still end at code 63 (197.5 MHz at ss_hot, 201.5 MHz at ss_cold). Two drawings were tried (doc/failures.md, redrawn core). Still open.
     - freq, trim_range_high, width and wake at four corners on the extracted core (pending at ss_cold and ss_hot). phasegen's tap-load table in doc/failures.md.
   * - E2
     - A uniform change of tap load or reference current leaves f(63) at the slowest point over f(0) at the fastest unchanged, and the first drawing gave 1.04 against 1.05.
     - high
     - On the schematic with the budgeted load and the ntail diode at 3.75 um, the span at ss_hot is 1.74 and the quotient 1.20, with S by cause recorded (doc/failures.md, stage and bias). On the drawn core's heavier taps the ring current had to rise again (ntail diode 2.25 um), which puts the tt search at mid-code and f(0) at ff_hot at 238 MHz, but the stage saturates at ss_hot (0.2% from code 62 to 63) and the quotient is 0.83.
     - trim_range_low and trim_range_high at four corners on the extracted core; benches/ringcode.sp at the crossings.
   * - E3
     - The twelve tap intervals of the first drawing differed by 44 ps at tt, because the lower row was mirrored only in y.
     - high
     - The lower row is the upper row turned by 180 degrees, every link runs on its own shielded track, and the fold and the crossover have the straight links' length. The spread fell to 8.9 ps at tt and 10.6 ps at ss_cold at code 0 (phasegen bench, extracted), against 6 ps. The remaining pattern comes from p and n halves of the stage that are not drawn alike. A drawing with mirrored halves made the row-end links too long and was not kept.
     - phasegen's interval_spread and buffered_interval_spread at four corners (pending); spread and spread_mismatch.
   * - E6
     - A tap buffer that drives ring_clk or tap1 besides its shifter would carry more load than the other eleven and widen CG1 against CG2.
     - high
     - Every buffer drives its shifter and one tap inverter of one size, and the inverters on n0 and n1 give ring_clk and tap1. The buffered intervals are timed beside the ring nodes (buffered_spread_ps, 0.7 ps on the schematic). The planted fault that drops one inverter waits until the buffered spread is met on the drawn core, since a row that already fails would catch it trivially.
     - phasegen's buffered_interval_spread; width and spread at four corners.
   * - E7
     - Matching costs tap load: the loads carry half of the width variance, and their gate sits on the complementary tap.
     - high
     - The interval sigma budget is set by group with the gate area that each needs (doc/failures.md, tap load and sigma budget). The tap buffer's input doubled for its share (7.7 to 3.0 ps). The loads measure 8.4 ps at the lighter bias against 2.5 ps; a header per side cut them to 1.6 ps but spread f(0) over process to 1.68 : 1, and longer loads slowed the ring by 28%. Still open.
     - spread_mismatch (pending), the per-group table in doc/failures.md.
   * - F1
     - VDDH 3.0 V with VDD high or hot: P5 fell after Pb0, and DG overlapped CG1 by up to 129 ps on the drawn core.
     - high
     - Assist pair on latch_n, cut off by Pb.
     - overlap, width and wake rows at VDDH 3.0 V, 85 C.
   * - F2
     - Drawn tap wiring: at VDD 1.62 V typical devices end the search at code 63 below 243.75 MHz; ff_cold stops at code 0, stepping over 1.5%.
     - high
     - None; rows stay missed.
     - pulses bench, 24 crossings.
   * - F3
     - Trim logic outside the active-power budget: idle, its ring-rate counter and search registers drew 0.197 mW, and the macro took 10.136 mW at tt.
     - high
     - Both clocked groups gated outside a search.
     - active_power_macro at tt.

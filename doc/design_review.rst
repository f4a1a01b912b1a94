Design review
=============

The plan was reviewed before design work by reading and hand calculation, with no simulation. Each finding below has its failing case, its severity, the fix now in the design, and the run or test that covers it. A second reading of the plan added cases C1 to C5 at the end of the table.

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
     - trim rows (freq, trim_step) at every corner. The logic bench cases at fb = 172, 186, 236.6, 237.4 and 249.9 MHz are not built yet (pending).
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
     - Estimated wire loads in ring, phasegen and sictap_core. Extracted overlap rows once phasegen is drawn (not drawn yet, pending).
   * - R5
     - The unstarved PMOS share of each stage delay compresses the trim range, and the reference moves with its resistor corner. At the crossings fb leaves the 135 to 244 MHz window.
     - high
     - f(I) of one loaded stage measured at ss_cold and ff_hot before u and the reference were chosen (doc/failures.md). PMOS loads starved through ptail where the fixed share exceeds about 10%.
     - trim rows (freq, trim_step, trim_range_low, trim_range_high) at every corner. The crossing runs are not yet recorded.
   * - R6
     - A counter cleared in the ring domain needs ring edges. A stalled ring leaves a stale count and the search ends with done and a wrong code.
     - medium
     - Free-running Gray counter sampled at both ends of the window. A count below 64 ends the search with error high, done low and retention unchanged.
     - trim bench (the search sees a stopped ring as 0 MHz). Logic bench cases with the ring and clk_ref stopped are not built yet (pending).
   * - R7
     - en falling 100 ps into CG3 gives a 100 ps runt, and the clamps race P against Pb. The wake release on p0 can give a runt CG5.
     - medium
     - en_h changes only on a falling edge of one ring phase, on wake, power-down and busy. Clamps and tail shut one ring cycle after en_h falls. The phase is p1 (7T/12), not the plan's p3, because pgate's 1.1 ns delay at ss_cold put a p3 edge on CG1's rise (doc/failures.md).
     - wake bench, power-down entered inside CG1, CG3 and CG5. Own row wake_runts (pulses narrower than 293 ps) must be 0.
   * - R8
     - clk_ref toggling in power-down through a clock gate and flops costs 0.7 to 2.4 µA against 2 µA.
     - medium
     - clk_ref enters through sky130_fd_sc_hd__lpflow_inputiso0p_1 with SLEEP from power-down and nothing ahead of it.
     - standby bench at ff_hot with clk_ref running into the isolation cell. The logic's netlist as transistors is not in yet (pending).
   * - R9
     - Eight ngspice starts per pulses run, each reading the kit, put CI near 115 CPU-minutes.
     - medium
     - One ngspice session in pipe mode per command bench, models loaded once through signoff's header.
     - Bench CPU times and CI's whole time in the README.
   * - C1
     - en falls in mid-search. The isolation cell stops clk_ref, so busy and the trial code freeze, and the next wake runs on trial codes with en_h held low for tens of microseconds.
     - high
     - en low clears the search state asynchronously, so busy drops and the retained code is selected. The release is synchronised to the gated clock.
     - Logic bench case with en dropped mid-search (not built yet, pending).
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
     - Logic bench case with start held high (not built yet, pending).

# Sictap

Sictap is a pixel-local gate-driver hard macro for a stacked burst-mode image sensor, on SKY130 at transistor level. A six-stage pseudo-differential DCVSL ring, trimmed to 250 MHz against a 15.625 MHz reference, gives twelve phases spaced T/12. Six level shifters lift them to 3.3 V, and six combiners with tapered drivers turn neighbouring phases into five sequential collection-gate pulses (CG1 to CG5, 333 ps each) and a drain-gate signal DG, which is high for the other seven twelfths of each period. Each output drives a 100 fF gate and its bump. Between bursts the macro powers down with the collection gates low and the drain gate high, keeps its code in always-on retention, and wakes to in-specification pulses within 40 ns.

```
              VDD (1.62-1.98 V)                              VDDH (3.0-3.6 V)
 en, busy, rst_n -> pgate ----- en_b, kick -----+      en_h -------------------------+
                    (clamps, kick, enable       |                                    |
                     shifter, release on p1)    v                                    v
 code[5:0] -> tailbias -- ntail, ptail --> ring (6 x dcvsl) == 12 taps ==> lvlshift x6 == P, Pb ==> pulsegen --> cg1..cg5, dg
   ^          (vref + 63 dacunit)            |                                               (comb_and x5,     (100 fF each)
   |                                         +-- ring_clk, tap1 (tapbuf)                      comb_or, driver x6)
   +-- sictap_trim (SystemVerilog): divide by 16, Gray count, 256-cycle window, binary search, retention <-- clk_ref
```

## Results

The figures below are from CI's run (`.ci/run`, which runs `signoff run` on signoff/phasegen.toml and signoff/sictap.toml) on a clean clone of commit 324bd4c with an empty HOME (8 cores). In every bench that holds phasegen (trim, pulses, wake, standby, unpowered) phasegen is the extracted layout (capacitance only) and the tail bias, pgate, the combiners and the drivers are schematic, marked "extracted core" below. signoff's own table says "on the schematic" for these rows, because part of each circuit is schematic. The benches that hold the ring alone (startup, dac, stability) are schematic with estimated wire loads. Both runs end SIGNOFF OPEN: every row that is not met, and every part not built yet, stands in signoff/pending.

| Row | Limit | Worst | Corner | Source |
|---|---|---|---|---|
| Ring frequency with the searched code | 243.75 to 256.25 MHz | 186.5 MHz (missed), 191.5 at ss_cold, 249.8 at tt, 249.7 at ff_hot | ss_hot | extracted core |
| Largest frequency step between adjacent codes at the searched code | at most 1.5 % | 0.844 % | ff_hot | extracted core |
| Frequency at code 0 | at most 250 MHz | 178.6 MHz | ff_hot | extracted core |
| Frequency at code 63 | at least 250 MHz | 186.5 MHz (missed), 191.5 at ss_cold | ss_hot | extracted core |
| Smallest tail-current step over all 63 code steps | at least 0 % | 0.531 % | ff_hot | schematic |
| Smallest tail-current step, fixed-seed mismatch | at least 0 % | 0.404 % | tt sample 3 | schematic |
| Main function at typical | at least 8 of 8 | 8 | tt | extracted core |
| Main function at every corner | at least 8 of 8 | 8 at tt, ss_cold and ff_hot, not measured at ss_hot (the pulses bench stops with 9 CG1 pulses at 186 MHz) | ss_hot | extracted core |
| Collection-gate pulse width, each gate | 293 to 373 ps | 436 to 454 ps at ss_cold (missed), 332 to 346 at tt, 337 to 350 at ff_hot, not measured at ss_hot | ss_cold | extracted core |
| Spread of width across the five collection gates | at most 25 ps | 17.4 ps, not measured at ss_hot | ss_cold | extracted core |
| Spread of width, fixed-seed mismatch | at most 25 ps | 33.2 ps (missed) | tt sample 1 | extracted core |
| Overlap of adjacent gates (drain included) | at most 30 ps | 10.7 ps, not measured at ss_hot | ff_hot | extracted core |
| Active power from both supplies with all six loads | at most 10 mW | 9.628 mW | tt | extracted core |
| Enable to the first in-specification pulses, code from retention | at most 40 ns | no such pulse at ss_cold (missed), 29.7 ns at tt, 26.6 at ff_hot, not measured at ss_hot | ss_cold | extracted core |
| Power-down current, retention kept | at most 2 uA | 0.603 uA | ff_hot | extracted core |
| Enable to oscillation, ring forced into its latched state | at most 40 ns | 33.39 ns | ss_cold | schematic |
| Enable to the self-biased reference within 2% | at most 40 ns | 27.56 ns | ss_hot | schematic |
| Phase margin of the self-biased reference's loop | at least 45 deg | 75.1 deg | ss_cold | schematic |
| Real-number model against the transistors | at most 1 % | not built | | |
| Trim bench around the model: failed checks, cases run | 0, at least 2 | not built | | |
| Output bits unknown after reset | 0 | not built | | |
| Flow setup and hold slack, route violations | at least 0 ns, 0 | not built | | |
| 400 MHz range: frequency and width | 390 to 410 MHz, 168 to 248 ps | not built (stretch) | | |
| Pulses cut short around power-down entry and release | 0 | 0 at tt, ss_cold and ff_hot, not measured at ss_hot | ss_hot | extracted core |
| Power-down intervals with a gate left out of its parked level | 0 | 0 at tt, ss_cold and ff_hot, not measured at ss_hot | ss_hot | extracted core |
| en_h after rst_n with pgate's storage set to running | at most 0.3 V | 1.4e-8 V | ff_hot | schematic |
| Supply current after rst_n, storage set to running | at most 2 uA | 0.652 uA | ff_hot | schematic |
| en_h with VDD absent, ramping or lost | at most 10 % | 0.007 % | ss_hot | extracted core |
| Highest collection gate with VDD absent, ramping or lost | at most 10 % | 7.46 % | ss_cold | extracted core |
| Lowest drain gate with VDD absent, ramping or lost | at least 90 % | 100 % | tt | extracted core |
| en_h just before VDD is lost (the case ran) | at least 90 % | 99.96 % | ss_cold | extracted core |
| phasegen alone: spread of the twelve tap intervals | at most 6 ps | 58.1 ps (missed), 43.8 at tt, 47.8 at ss_hot, 26.3 at ff_hot | ss_cold | extracted core |

The drawn core itself (signoff/phasegen.toml) passes DRC in both decks and LVS, and its planted fault is caught. Both planted faults of the macro are caught.

The crossings off the four corners are in doc/crossings.md (schematic, before the core was drawn), and the design failures met so far with their causes in doc/failures.md.

## Use

| Command | What it runs |
|---|---|
| `make sim` | the whole macro at one point (the pulses bench: trim search, then the gate outputs), as `make sim CORNER=ss VDD=1.62 VDDH=3.0 TEMP=-20`. CORNER is a process (tt, ss, ff, standing for tt, ss_cold and ff_hot) or a corner's name from benches/blocks.toml, and VDD, VDDH and TEMP move the point inside the operating ranges |
| `make mc` | one block's bench over mismatch samples, as `make mc BLOCK=ring SEED=7` (SAMPLES=10 and CORNER=tt by default), with each sample's figures and their least, greatest, mean and sigma. BLOCK is ring (ring_blk), tailbias (dac), lvlshift (lvlshift_blk), pulsegen (pulsegen_blk) or pgate (pgate_blk) |
| `make layout` | draws phasegen in Magic (layout/phasegen.tcl with layout/stage.tcl and layout/lvlshift.tcl) into build/layout |
| `make drc lvs pex` | signoff's DRC, LVS and extraction of signoff/phasegen.toml, one run each |
| `make trim` | the logic bench: the trim search and the reset test in Icarus around the real-number model (rtl/sictap_model.sv), run folder build/trim |
| `make datasheet` | doc/datasheet.md and its plots from the last signoff run in build/signoff, the model's curves at each corner's extracted parameters and a .noise run for the jitter estimate |
| `make flow` | the trim logic through the stock OpenROAD flow on sky130hd, as the flow bench runs it |
| `make test` | everything CI runs: the netlists, the script and logic tests (`N passed, N failed`), and `signoff run` on every configuration in signoff/ |

The project needs the `signoff` command installed on the machine; it is the project's sign-off and is not part of this repository. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is in signoff/pending, which CI prints. The other tools are ngspice, xschem, Magic, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts under $FLOW_HOME, gnuplot and tclsh with tcllib, with the SKY130 kit under $PDK_ROOT. `.ci/run` installs the Debian packages (make, tcl, tcllib, gnuplot-nox), checks that the rest is present, and writes the datasheet after `make test` passes.

## Ports

| Port | Dir | Domain | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | core supply |
| VDDH | supply | 3.0 to 3.6 V | gate supply |
| clk_ref | in | VDD | 15.625 MHz reference, stopped at the pin by an isolation cell in power-down |
| rst_n | in | VDD | asynchronous reset: code 32, search cleared, pgate forced to power-down |
| en | in | VDD | high runs the ring and the gates, low powers down |
| start | in | VDD | level; one trim search per assertion |
| range | in | VDD | low for the 250 MHz range, high for the 400 MHz stretch range (1.6 times the tail current, a 160-cycle window) |
| code[5:0] | out | VDD | tail code, the trial code while busy |
| busy, done, error | out | VDD | search running; search ended with a code; search saw a stopped ring |
| cg1 to cg5, dg | out | VDDH | collection gates and drain gate |

## Design notes

- The ring frequency is set by the tail current of the six stages, which also starves the PMOS loads through ptail. tailbias adds 1 to 32 repeated unit cells under the code to a fixed base of 72 units, so f(code) is close to fb (1 + code / 72).
- The base current comes from a VGS/R reference on res_high_po. Its sense device is short (W=0.42 L=0.5), so its VGS tracks the ring's speed over process. The resistor's corner is the largest term of fb's spread (1.42 : 1 against 1.03 for process, 1.00 for supply and 1.02 for temperature).
- The trim search counts ring_clk divided by 16 on a free-running Gray counter and samples it at both ends of a 256-cycle window, so 250 MHz gives 256 and a stopped ring 0. It keeps the nearer of the last kept and the last rejected trial, and tries code 0 when nothing was kept.
- busy lowers only en_h, so the ring keeps running while the search counts it. The pulses and wake benches simulate every visited code with busy high.
- en_h changes only on a falling edge of p1 (7T/12), so with pgate's delay it reaches the combiners inside the drain-gate window and power-down entry and release never cut a pulse.
- Without VDD, an always-on bleed in pgate's enable shifter pulls en_h low, so the collection gates stay low and the drain gate high while VDD is absent, ramping under reset or lost while running.
- The 3.3 V rising and falling edges are balanced through the shifter, the combiners and the drivers, so every handoff (DG included) stays within about 8 ps hot and cold on the schematic. The shifter's Pb driver (Mmidp) is sized for the wiring of the drawn mid node.
- The real-number model (rtl/sictap_model.sv) gives the ring frequency against code, supply and temperature from the measured bit currents and a four-term law of the starved stage delay, and the edges of the twelve phases and the six gates from the path delays. The model bench extracts its parameters at each corner from block simulations and compares it with the transistors at the code that the search finds on the model. The datasheet's curves and drift come from it.
- The range input adds a copy of the reference current to the DAC's diode, so the base and every unit rise by 1.6 together, and the search's window shortens to 160 reference cycles so that 400 MHz also counts 256.
- doc/design_review.rst holds the review of the plan and of the landed design, doc/failures.md the design failures met so far, doc/crossings.md the runs off the corners.

## Layout

![phasegen as drawn](doc/phasegen.png)

The picture is generated by `make doc/phasegen.png` (scripts/layout_png.py, with KLayout and the kit's layer colours) from the GDS that `make layout` writes.

phasegen, the ring with its twelve tap buffers and the six shifters, is drawn in Magic by layout/phasegen.tcl, which places two cells drawn by their own scripts (layout/stage.tcl for a stage with its two tap buffers and a dummy stage, layout/lvlshift.tcl for a shifter) and draws the links, taps, rings and spines itself. The kit's PCells give the devices.

- Stages 0, 1 and 2 run left to right over 5, 4 and 3, the lower row mirrored in y so that both rows share the VSS rail on the centre line. A dummy stage closes each end of both rows.
- Each shifter sits over or under its own stage, so Pb0 and P5 leave the same (left) end of the core, and every tap climbs straight to its shifter on metal 4.
- p links run on a metal 3 track on the centre side of the pads and n links on one on the outer side. The two row ends close the ring through the centre line, with a side step that makes each as long as a straight link.
- One p+ ring on VSS surrounds both ring rows and one each shifter row. Supplies and bias lines of the two halves meet on metal 3 spines left of the rings.
- The core measures 108 by 95 um (10389 um2, signoff's figure). DRC (the kit's KLayout deck and Magic's full rules) finds no error, and LVS matches the schematic.

signoff/phasegen.toml judges the drawn core alone. Its bench (benches/phasegen.sp) runs phasegen with tailbias at code 0 and measures the spread of the twelve tap intervals. In signoff/sictap.toml phasegen has its layout key, so every bench that holds it (trim, pulses, wake, standby, unpowered) simulates the extracted core, with the tail bias, pgate, the combiners and the drivers as schematic.

## Benches

| Bench | Kind | Holds | Figures |
|---|---|---|---|
| trim | Tcl command | phasegen, tailbias, RTL search in Icarus | freq_mhz, step_pct, f_code0_mhz, f_code63_mhz |
| dac | deck | tailbias | min_step_pct |
| pulses | Tcl command | sictap_core, RTL search, six 100 fF loads | good_periods, width_ps, spread_ps, overlap_ps, power_mw |
| wake | Tcl command | sictap_core, RTL search | wake_ns, runts, gate_faults |
| standby | deck | sictap_core, clk_ref isolation cell | idd_ua |
| startup | deck | ring, tailbias, pgate | latched_start_ns, bias_start_ns, reset_enh_v, reset_idd_ua |
| stability | deck | vref, loop broken | pm_deg |
| unpowered | deck | sictap_core with VDD absent, ramping under reset and lost while running | enh_max_pct, cg_max_pct, dg_min_pct, running_enh_pct |
| model | Tcl command | tailbias, phasegen, shifter, combiner and driver path, model and RTL search | error_pct, dnl_min_lsb, freq_mhz, model_mhz, code, and the extracted parameters |
| fast | Tcl command | sictap_core in the 400 MHz range, RTL search | freq_mhz, width_ps (stretch rows) |
| logic | Tcl command, no corners | RTL search and model in Icarus | failures, cases, reset_unknowns |
| flow | Tcl command, no corners | sictap_trim through the stock OpenROAD flow, sky130hd | setup_slack_ns, hold_slack_ns, route_violations |
| phasegen (signoff/phasegen.toml) | deck | phasegen as drawn, tailbias at code 0 | interval_spread_ps, freq_mhz |

The command benches share scripts/corebench.tcl. Each holds one ngspice session in pipe mode for the whole search and the measurement at the code found, on the deck built from benches/drivers.cir and its own circuit (benches/trim.cir or benches/core.cir). Each visited code is simulated with alterparam and reset for 65 ns with a 20 ps step, and its frequency over the last four periods is returned to the search in Icarus. The step moves the frequency by under 0.05% against 10 ps, far below one count in 256. The search stays on the whole core in the pulses and wake benches, because a separate deck would draw another mismatch sample than the one measured. The measurement code is scripts/wave.tcl, tested by tests/run.tcl.

benches/blocks.toml includes the macro's configuration and adds the block benches (ring_blk, pulsegen_blk, lvlshift_blk, pgate_blk, ringcode, fi) and the crossing corners, for `make sim`, `make mc` and the crossings. CI does not run it.

Bench times from CI's own run on a clean clone of 324bd4c (8 cores), each run on one thread, so wall time is CPU time. They are taken from the file times of each run folder by scripts/benchtimes.tcl.

| Bench | Runs | CPU time, all runs | Longest run |
|---|---|---|---|
| trim | 4 | 10.8 min | 3.2 min |
| dac | 24 | 2.5 min | 0.1 min |
| pulses | 14 | 71.8 min | 5.6 min |
| wake | 4 | 43.4 min | 13.1 min |
| standby | 1 | 5.0 min | 5.0 min |
| startup | 4 | 9.1 min | 2.5 min |
| stability | 4 | 0.1 min | 0.0 min |
| unpowered | 4 | 10.8 min | 3.1 min |
| phasegen (signoff/phasegen.toml) | 4 | 6.9 min | 1.9 min |
| all benches | | 160.2 min | |

The planted faults rerun their rows at the four corners: ring_no_crossover the startup bench (6.9 CPU-minutes), pgate_bleed_off the unpowered bench (12.3 CPU-minutes), and kick_tie_missing only LVS (seconds). The extraction, DRC and LVS of the drawn core take about a minute. That CI run took 28.9 minutes in all, about 182 CPU-minutes, and prints its own time on its last line. The longest single run, a wake run of 13.1 minutes, sets the floor on any number of cores. On 2 cores the same work would take about 95 minutes.

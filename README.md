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

The figures below are from CI's run (`.ci/run`, which runs `signoff run` on signoff/phasegen.toml and signoff/sictap.toml and then `make datasheet`) on a clean clone of commit a379221 with an empty HOME (8 cores). The datasheet, doc/datasheet.md, was written by that run and gives the same table with the plots, the model's curves and drift, area, power and a jitter estimate. "extracted phasegen, rest schematic" means that phasegen (the ring and its six shifters) is the extracted layout and the tail bias, pgate, the combiners and the drivers are schematic; signoff's own table says "on the schematic" for these rows, because part of each circuit is schematic. Both runs end SIGNOFF OPEN, and every row that is missed stands in signoff/pending with its reason. The stretch rows are printed and gate nothing.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| Ring frequency with the searched code | at least 243.75, at most 256.25 | 197.47 MHz | ss_hot | extracted phasegen, rest schematic | missed |
| Largest frequency step between adjacent codes at the searched code | at most 1.5 | 1.12 % | ff_hot | extracted phasegen, rest schematic | met |
| Frequency at code 0 (250 MHz lies inside the range) | at most 250 | 237.97 MHz | ff_hot | extracted phasegen, rest schematic | met |
| Frequency at code 63 (250 MHz lies inside the range) | at least 250 | 197.47 MHz | ss_hot | extracted phasegen, rest schematic | missed |
| Smallest tail-current step over all 63 code steps | at least 0 | 0.49526 % | ff_hot | schematic | met |
| Smallest tail-current step, fixed-seed mismatch | at least 0 | 0.3735 % | tt sample 3 | schematic | met |
| Main function at typical: periods with the right sequence, of the last 8 | at least 8 | 8 | tt | extracted phasegen, rest schematic | met |
| Main function at every corner: periods with the right sequence, of the last 8 | at least 8 | 8 | tt | extracted phasegen, rest schematic | met |
| Collection-gate pulse width at 50% of the gate swing, each gate | at least 293, at most 373 | 427.1 ps | ss_hot | extracted phasegen, rest schematic | missed |
| Spread of width across the five collection gates | at most 25 | 8.4 ps | ss_cold | extracted phasegen, rest schematic | met |
| Spread of width across the five collection gates, fixed-seed mismatch | at most 25 | 29.2 ps | tt sample 7 | extracted phasegen, rest schematic | missed |
| Time both gates of an adjacent pair (drain included) are above 50% of the gate swing | at most 30 | 9.4 ps | ss_cold | extracted phasegen, rest schematic | met |
| Active power from both supplies with all six loads | at most 10 | 9.888 mW | tt | extracted phasegen, rest schematic | met |
| Enable to the first of the in-specification pulses, code from retention | at most 40 | 999 ns | ss_cold | extracted phasegen, rest schematic | missed |
| Power-down current from both supplies, retention kept | at most 2 | 0.6579 uA | ff_hot | extracted phasegen, rest schematic | met |
| Enable to oscillation, ring forced into its latched state | at most 40 | 30.362 ns | ss_cold | schematic | met |
| Enable to the self-biased reference within 2% of its final current | at most 40 | 27.579 ns | ss_hot | schematic | met |
| Phase margin of the self-biased reference's loop | at least 45 | 75.108 deg | ss_cold | schematic | met |
| Real-number model against the transistors on the trimmed frequency | at most 1 | 0.0176 % | tt | model against extracted phasegen | met |
| Self-checking trim bench around the model: failed checks | at most 0 | 0 | tt | RTL and model, Icarus | met |
| Self-checking trim bench around the model: cases run | at least 2 | 21 | tt | RTL and model, Icarus | met |
| Output bits unknown after reset, Icarus | at most 0 | 0 | tt | RTL and model, Icarus | met |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 | 0.231 ns | tt | stock OpenROAD flow, sky130hd | met |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 | 0.0958 ns | tt | stock OpenROAD flow, sky130hd | met |
| Violations left by the detailed router | at most 0 | 0 | tt | stock OpenROAD flow, sky130hd | met |
| Ring frequency in the 400 MHz range, searched code | at least 390, at most 410 | 215.24 MHz | ss_cold | extracted phasegen, rest schematic | missed (stretch) |
| Collection-gate pulse width in the 400 MHz range | at least 168, at most 248 | 398.4 ps | ss_cold | extracted phasegen, rest schematic | missed (stretch) |
| Active power with all six loads, the trim logic included: the core's from both supplies and the logic's kit-cell netlist, idle with ring_clk at the searched rate and clk_ref running | at most 10 | 9.912 mW | tt | extracted phasegen, rest schematic | met |
| Gate pulses cut short around power-down entry and release: a CG under 293 ps, DG low under 5 x 293 ps or high under 7 x 293 ps | at most 0 | 0 | tt | extracted phasegen, rest schematic | met |
| Power-down intervals in which a collection gate left low or the drain gate left high, judged from en_h's fall | at most 0 | 0 | tt | extracted phasegen, rest schematic | met |
| en_h after rst_n with en low and pgate's storage set to running | at most 0.3 | 1.3588e-08 V | ff_hot | schematic | met |
| Supply current after rst_n with en low and pgate's storage set to running | at most 2 | 0.68215 uA | ff_hot | schematic | met |
| en_h with VDD absent, ramping under reset, or lost while running, in percent of VDDH | at most 10 | 0.0091103 % | ff_hot | extracted phasegen, rest schematic | met |
| Highest collection gate with VDD absent, ramping under reset, or lost while running, in percent of VDDH | at most 10 | 7.6408 % | ss_cold | extracted phasegen, rest schematic | met |
| Lowest drain gate with VDD absent, ramping under reset, or lost while running, in percent of VDDH | at least 90 | 100 % | ff_hot | extracted phasegen, rest schematic | met |
| en_h just before VDD is lost in the unpowered bench, in percent of VDDH (the case ran) | at least 90 | 99.983 % | ss_hot | extracted phasegen, rest schematic | met |
| Smallest tail-current step over the 63 code steps, predicted by the model from its extracted bit currents, in units of the code-0 step | at least 0.5 | 0.956 | tt | model against extracted phasegen | met |
| Pair overlap (drain included) at VDDH 3.0 V and 85 C, typical devices, VDD 1.8 and 1.98 V | at most 30 | 0 ps | tt temp=85 vdd=1.8 vddh=3.0 | extracted phasegen, rest schematic | met |
| Pair overlap (drain included) at VDD 1.98 V, VDDH 3.0 V and 85 C, slow and fast devices with their corners' passives | at most 30 | 5.3 ps | ss_hot temp=85 vdd=1.98 vddh=3.0 | extracted phasegen, rest schematic | met |
| Collection-gate pulse width at VDDH 3.0 V and 85 C, typical devices, VDD 1.8 and 1.98 V | at least 293, at most 373 | 320 ps | tt temp=85 vdd=1.8 vddh=3.0 | extracted phasegen, rest schematic | met |
| Collection-gate pulse width at VDD 1.98 V, VDDH 3.0 V and 85 C, slow and fast devices with their corners' passives | at least 293, at most 373 | 317.9 ps | ss_hot temp=85 vdd=1.98 vddh=3.0 | extracted phasegen, rest schematic | met |
| Enable to in-specification pulses at VDDH 3.0 V and 85 C, typical devices, VDD 1.8 and 1.98 V | at most 40 | 31.56 ns | tt temp=85 vdd=1.8 vddh=3.0 | extracted phasegen, rest schematic | met |
| Enable to in-specification pulses at VDD 1.98 V, VDDH 3.0 V and 85 C, slow and fast devices with their corners' passives | at most 40 | 30.19 ns | ss_hot temp=85 vdd=1.98 vddh=3.0 | extracted phasegen, rest schematic | met |
| phasegen alone: spread of the twelve tap intervals of the running ring | at most 6 | 10.637 ps | ss_cold | extracted phasegen | missed |
| phasegen alone: spread of the twelve intervals of the buffered taps, the shifters' inputs | at most 6 | 13.403 ps | ss_hot | extracted phasegen | missed |

The missed rows at the slow corners share one cause: the drawn ring nodes carry about 12 fF of wiring each against the 3 fF that the range was sized for. At ss_cold and ss_hot the search ends at code 63 with 201.5 and 197.5 MHz, so every width is near T/12 of that ring (418 to 428 ps) and no wake reaches in-specification pulses. At tt and ff_hot the frequency, range, step, width, overlap and wake rows are met, with the tt search at code 30. Active power at tt is 9.912 mW with the trim logic counted (9.888 mW from the core and 0.024 mW from the logic, whose clocks are gated outside a search), 0.09 mW under its limit. The frequency and code-63 range rows also fail with typical devices at VDD 1.62 V (VDDH 3.0 or 3.6 V) on the drawn core, from the same tap wiring: code 63 runs the ring under 250 MHz at -20, 27 and 85 C, so the search ends at code 63 below 243.75 MHz (238.9 MHz at -20 C and 231.7 MHz at 85 C, pulses bench on extracted phasegen, design of 797eac7, `signoff sim` outside CI, doc/crossings.md). The trim step row fails at ff_cold (fast devices, VDD 1.98 V, VDDH 3.6 V, -20 C), where the search ends at code 0 and the step from code 0 to 1 is over 1.5%, on the drawn core as on the schematic. The spread under mismatch is 8.0 to 29.2 ps over the ten samples, most of it from the cross-coupled loads. The rows at VDDH 3.0 V and 85 C hold the drain-gate handoff at the supplies where the shifter's slower edge came latest (doc/failures.md, drain gate behind P5's fall). The redrawn core's tap intervals spread by 6.2 to 10.6 ps at code 0, against 26 to 58 ps on the first drawing. doc/failures.md records the tap-load table, the sigma budget by group, the stage and bias study on the budgeted load and both redrawing passes.

The drawn core itself (signoff/phasegen.toml) passes DRC in both decks and LVS, and its planted fault is caught. All four planted faults of the macro are caught: ring_no_crossover (startup bench), pgate_bleed_off (unpowered bench), top_bit_unit_missing (the model's predicted DAC step reads about 0) and nearer_reversed (the logic bench). The crossings off the four corners are in doc/crossings.md (schematic, before the core was drawn, except the pulses bench, which ran on the drawn core at every crossing of the supply and temperature ends; the ring and tail bias alone also ran at every crossing on the schematic with the budgeted tap wiring, doc/failures.md), and the design failures met so far with their causes in doc/failures.md.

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

- The ring frequency is set by the tail current of the six stages, which also starves the PMOS loads through ptail. tailbias adds 1 to 32 repeated unit cells under the code to a fixed base of 72 units, so f(code) is close to fb (1 + code / 72). Each stage tail runs at 5.3 times the ntail diode's current, which puts the tt search near mid-code on the drawn tap load.
- Every ring node drives one tap buffer and nothing else outside its stages. Each buffer drives its shifter and one tap inverter of one size, so all twelve buffered taps see one load, and the inverters on n0 and n1 give ring_clk and tap1 in phase with p0 and p1.
- The base current comes from a VGS/R reference on res_high_po. Its sense device is short (W=0.42 L=0.5), so its VGS tracks the ring's speed over process. The resistor's corner is the largest term of fb's spread (1.42 : 1 against 1.03 for process, 1.00 for supply and 1.02 for temperature).
- The trim search counts ring_clk divided by 16 on a Gray counter that is never cleared and samples it at both ends of a 256-cycle window, so 250 MHz gives 256 and a stopped ring 0. It keeps the nearer of the last kept and the last rejected trial, and tries code 0 when nothing was kept.
- Outside a search the logic's clocks are gated by two kit clock gates (sky130_fd_sc_hd__dlclkp_1). The counter's gate opens only during a search, on a request that passes two ring_clk flops, and the search registers' gate opens during a search and on the edge that starts one. While the gates run, only the retention, the flags, the input synchronisers and the two ring_clk flops are clocked.
- busy lowers only en_h, so the ring keeps running while the search counts it. The pulses and wake benches simulate every visited code with busy high.
- en_h changes only on a falling edge of p1 (7T/12), so with pgate's delay it reaches the combiners inside the drain-gate window and power-down entry and release never cut a pulse.
- Without VDD, an always-on bleed in pgate's enable shifter pulls en_h low, so the collection gates stay low and the drain gate high while VDD is absent, ramping under reset or lost while running.
- Every CG edge and DG's rise follow the fast fall of a shifter's latch (P rising, Pb falling), and the 3.3 V rising and falling edges are balanced through the shifter, the combiners and the drivers. The shifter's Pb driver (Mmidp) is sized for the wiring of the drawn mid node.
- DG's fall also needs P5 low, which follows the latch's slower rise. An assist pair in each shifter (Massist on latch_p, in series with Mcutoff on Pb) pulls latch_n up only during that rise and is off before the next fast fall, so P5 falls well before Pb0 at every crossing of the supply and temperature ranges (pulses bench on the extracted core, doc/crossings.md). The overlap, width and wake rows are also run at VDDH 3.0 V and 85 C (typical devices at VDD 1.8 and 1.98 V, slow and fast devices at 1.98 V), where the lag was largest.
- The real-number model (rtl/sictap_model.sv) gives the ring frequency against code, supply and temperature from the measured bit currents and a four-term law of the starved stage delay, and the edges of the twelve phases and the six gates from the path delays. The model bench extracts its parameters at each corner from block simulations and compares it with the transistors at the code that the search finds on the model. The datasheet's curves and drift come from it.
- The range input adds a copy of the reference current to the DAC's diode, so the base and every unit rise by 1.6 together, and the search's window shortens to 160 reference cycles so that 400 MHz also counts 256.
- doc/design_review.rst holds the review of the plan and of the landed design, doc/failures.md the design failures met so far, doc/crossings.md the runs off the corners.

## Layout

![phasegen as drawn](doc/phasegen.png)

The picture is generated by `make doc/phasegen.png` (scripts/layout_png.py, with KLayout and the kit's layer colours) from the GDS that `make layout` writes.

phasegen, the ring with its twelve tap buffers, twelve tap inverters and six shifters, is drawn in Magic by layout/phasegen.tcl, which places cells drawn by their own scripts (layout/stage.tcl for a stage with its two tap buffers, a dummy stage and the tap inverter, layout/lvlshift.tcl for a shifter) and draws the links, taps, shields, rings and spines itself. The kit's PCells give the devices, and every device size of the stage is set once in the table at the top of layout/stage.tcl.

- Each stage cell runs from its input side to its output side: tail and header at the input side, then the pair and the cross-coupled loads, the small devices and the buffers' first stages, and beyond the output stubs the enable inverter and the buffers' second stages.
- Stages 0, 1 and 2 run left to right over 5, 4 and 3, and the lower row is the upper row turned by 180 degrees, so every link leaves its stage on the output side. A dummy stage closes each end of both rows.
- Every link runs on its own metal 3 track under the core between VSS shields. The fold and the crossover have the straight links' length (13.78 um), with a VSS strap between their risers.
- The shifters take the buffered taps. Each buffer output climbs to its shifter and runs over the shifter's input pad to its tap inverter, so every buffer output carries the same wire; the inverters on n0 and n1 give ring_clk and tap1.
- One p+ ring on VSS surrounds both ring rows and one each shifter row.
- The core measures 143 by 79 um (11430 um2, signoff's figure). DRC (the kit's KLayout deck and Magic's full rules) finds no error, and LVS matches the schematic. The ring nodes carry 11 to 12.5 fF of wiring each (scripts/tapload.tcl on the extracted netlist), against a budget of 3 fF, which is why the range misses at the slow corners (doc/failures.md).

signoff/phasegen.toml judges the drawn core alone. Its bench (benches/phasegen.sp) runs phasegen with tailbias at code 0 and measures the spread of the twelve tap intervals, on the ring nodes and on the buffered taps that the shifters take. In signoff/sictap.toml phasegen has its layout key, so every bench that holds it (trim, pulses, wake, standby, unpowered) simulates the extracted core, with the tail bias, pgate, the combiners and the drivers as schematic.

## Benches

| Bench | Kind | Holds | Figures |
|---|---|---|---|
| trim | Tcl command | phasegen, tailbias, RTL search in Icarus | freq_mhz, step_pct, f_code0_mhz, f_code63_mhz |
| dac | deck | tailbias | min_step_pct |
| pulses | Tcl command | sictap_core, RTL search, six 100 fF loads | good_periods, width_ps, spread_ps, overlap_ps, power_mw |
| wake | Tcl command | sictap_core, RTL search | wake_ns, runts, gate_faults |
| standby | deck | sictap_core and the synthesised trim logic as the kit's cell transistors, code in retention, clk_ref running into the isolation cell | idd_ua |
| startup | deck | ring, tailbias, pgate | latched_start_ns, bias_start_ns, reset_enh_v, reset_idd_ua |
| stability | deck | vref, loop broken | pm_deg |
| unpowered | deck | sictap_core with VDD absent, ramping under reset and lost while running | enh_max_pct, cg_max_pct, dg_min_pct, running_enh_pct |
| model | Tcl command | tailbias, phasegen, shifter, combiner and driver path, model and RTL search | error_pct, dnl_min_lsb, freq_mhz, model_mhz, code, and the extracted parameters |
| fast | Tcl command | sictap_core in the 400 MHz range, RTL search | freq_mhz, width_ps (stretch rows) |
| logic | Tcl command, no corners | RTL search and model in Icarus | failures, cases, reset_unknowns |
| flow | Tcl command, no corners | sictap_trim through the stock OpenROAD flow, sky130hd | setup_slack_ns, hold_slack_ns, route_violations |
| phasegen (signoff/phasegen.toml) | deck | phasegen as drawn, tailbias at code 0 | interval_spread_ps, buffered_spread_ps, freq_mhz |

The command benches share scripts/corebench.tcl. Each holds one ngspice session in pipe mode for the whole search and the measurement at the code found, on the deck built from benches/drivers.cir and its own circuit (benches/trim.cir or benches/core.cir). Each visited code is simulated with alterparam and reset for 65 ns with a 20 ps step, and its frequency over the last four periods is returned to the search in Icarus. The step moves the frequency by under 0.05% against 10 ps, far below one count in 256. The search stays on the whole core in the pulses and wake benches, because a separate deck would draw another mismatch sample than the one measured. The measurement code is scripts/wave.tcl, tested by tests/run.tcl.

benches/blocks.toml includes the macro's configuration and adds the block benches (ring_blk, pulsegen_blk, lvlshift_blk, pgate_blk, ringcode, fi) and the crossing corners, for `make sim`, `make mc` and the crossings. CI does not run it.

Bench times from CI's own run on a clean clone of 797eac7 (8 cores), each run on one thread, taken from the file times of each run folder by scripts/benchtimes.tcl. Runs that share the machine wait, so these add up to more than the CPU time that CI measures. Two pulses runs of the working tree at the lowest priority (nice 19) shared the machine with it.

| Bench | Runs | Time, all runs | Longest run |
|---|---|---|---|
| trim | 4 | 18.2 min | 5.3 min |
| dac | 24 | 3.2 min | 0.2 min |
| pulses | 18 | 112.6 min | 7.3 min |
| wake | 8 | 109.8 min | 15.3 min |
| standby | 1 | 10.8 min | 10.8 min |
| startup | 4 | 11.1 min | 3.2 min |
| stability | 4 | 0.1 min | 0.0 min |
| unpowered | 4 | 11.1 min | 3.3 min |
| model | 4 | 13.2 min | 3.6 min |
| fast | 1 | 4.7 min | 4.7 min |
| flow | 1 | 4.4 min | 4.4 min |
| logic | 1 | 1.9 min | 1.9 min |
| all benches | | 301.1 min | |

The planted faults rerun their rows: ring_no_crossover the startup bench at four corners, pgate_bleed_off the unpowered bench at four corners, top_bit_unit_missing the model bench at tt, nearer_reversed the logic bench, and kick_tie_missing only LVS; together they took 406 s of wall time. That CI run took 3185 s (53 minutes) and 335.1 CPU-minutes, as its last line prints, which is over the project's budget of 200 CPU-minutes. The rows at VDDH 3.0 V and 85 C add four pulses runs and four wake runs to it (21 and 51 minutes of bench time). The extracted core holds 468 devices against 320 on the first drawing (the tail and header are drawn in 6 and 8 fingers, the twelve tap inverters are new, and each shifter has its assist pair), and a wake run of about 15 minutes is the longest. A 2-core machine would not finish within CI's 120 minutes.

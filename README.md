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

The last whole run of `signoff run signoff/sictap.toml` was CI's, on a clean clone of commit ee31320 with an empty HOME (8 cores). Every figure is from the schematic with estimated wire loads, because no layout is drawn yet. It ended SIGNOFF OPEN: every row that is not met, and every part not built yet, stands in signoff/pending.

| Row | Limit | Worst | Corner | Source |
|---|---|---|---|---|
| Ring frequency with the searched code | at least 243.75, at most 256.25 MHz | 248.34 MHz | tt | schematic |
| Largest frequency step between adjacent codes at the searched code | at most 1.5 % | 1.428 % | ff_hot | schematic |
| Frequency at code 0 (250 MHz lies inside the range) | at most 250 MHz | 248.42 MHz | ff_hot | schematic |
| Frequency at code 63 (250 MHz lies inside the range) | at least 250 MHz | 251.72 MHz | ss_hot | schematic |
| Smallest tail-current step over all 63 code steps | at least 0 % | 0.53091 % | ff_hot | schematic |
| Smallest tail-current step, fixed-seed mismatch | at least 0 % | 0.40431 % | tt sample 3 | schematic |
| Main function at typical: periods with the right sequence, of the last 8 | at least 8 | 8 | tt | schematic |
| Main function at every corner: periods with the right sequence, of the last 8 | at least 8 | 8 | tt | schematic |
| Collection-gate pulse width at 50% of the gate swing, each gate | at least 293, at most 373 ps | 319.3 ps | ss_hot | schematic |
| Spread of width across the five collection gates | at most 25 ps | 0.1 ps | tt | schematic |
| Spread of width across the five collection gates, fixed-seed mismatch | at most 25 ps | 27.3 ps (missed) | tt sample 7 | schematic |
| Time both gates of an adjacent pair (drain included) are above 50% of the gate swing | at most 30 ps | 7.4 ps | ff_hot | schematic |
| Active power from both supplies with all six loads | at most 10 mW | 8.802 mW | tt | schematic |
| Enable to the first of the in-specification pulses, code from retention | at most 40 ns | 35.07 ns | ss_cold | schematic |
| Power-down current from both supplies, retention kept | at most 2 uA | 0.60174 uA | ff_hot | schematic |
| Enable to oscillation, ring forced into its latched state | at most 40 ns | 33.39 ns | ss_cold | schematic |
| Enable to the self-biased reference within 2% of its final current | at most 40 ns | 27.552 ns | ss_hot | schematic |
| Phase margin of the self-biased reference's loop | at least 45 deg | 75.108 deg | ss_cold | schematic |
| Real-number model against the transistors on the trimmed frequency | at most 1 % | not built |  |  |
| Self-checking trim bench around the model: failed checks | at most 0 | not built |  |  |
| Self-checking trim bench around the model: cases run | at least 2 | not built |  |  |
| Output bits unknown after reset, Icarus | at most 0 | not built |  |  |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 ns | not built |  |  |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 ns | not built |  |  |
| Violations left by the detailed router | at most 0 | not built |  |  |
| Ring frequency in the 400 MHz range, searched code | at least 390, at most 410 MHz | not built (stretch) |  |  |
| Collection-gate pulse width in the 400 MHz range | at least 168, at most 248 ps | not built (stretch) |  |  |
| Gate pulses cut short around power-down entry and release: a CG under 293 ps, DG low under 5 x 293 ps or high under 7 x 293 ps | at most 0 | 0 | tt | schematic |
| Power-down intervals in which a collection gate left low or the drain gate left high, judged from en_h's fall | at most 0 | 0 | tt | schematic |
| en_h after rst_n with en low and pgate's storage set to running | at most 0.3 V | 1.3588e-08 V | ff_hot | schematic |
| Supply current after rst_n with en low and pgate's storage set to running | at most 2 uA | 0.65247 uA | ff_hot | schematic |
| en_h with VDD absent, ramping under reset, or lost while running, in percent of VDDH | at most 10 % | 0.0069145 % | ss_hot | schematic |
| Highest collection gate with VDD absent, ramping under reset, or lost while running, in percent of VDDH | at most 10 % | 7.53 % | ss_cold | schematic |
| Lowest drain gate with VDD absent, ramping under reset, or lost while running, in percent of VDDH | at least 90 % | 100 % | tt | schematic |
| en_h just before VDD is lost in the unpowered bench, in percent of VDDH (the case ran) | at least 90 % | 99.993 % | tt | schematic |

The table is made by scripts/resultstable.tcl from the run's spec/table.md.

The crossings off the four corners are in doc/crossings.md, and the design failures met so far with their causes in doc/failures.md.

## Use

| Command | What it runs |
|---|---|
| `make sim` | the whole macro at one point (the pulses bench: trim search, then the gate outputs), as `make sim CORNER=ss VDD=1.62 VDDH=3.0 TEMP=-20`. CORNER is a process (tt, ss, ff, standing for tt, ss_cold and ff_hot) or a corner's name from benches/blocks.toml, and VDD, VDDH and TEMP move the point inside the operating ranges |
| `make mc` | one block's bench over mismatch samples, as `make mc BLOCK=ring SEED=7` (SAMPLES=10 and CORNER=tt by default), with each sample's figures and their least, greatest, mean and sigma. BLOCK is ring (ring_blk), tailbias (dac), lvlshift (lvlshift_blk), pulsegen (pulsegen_blk) or pgate (pgate_blk) |
| `make layout`, `make drc lvs pex` | stop with the reason: phasegen is not drawn yet |
| `make test` | everything CI runs: the netlists, the script and logic tests (`N passed, N failed`), and `signoff run` on every configuration in signoff/ |

The project needs the `signoff` command installed on the machine; it is the project's sign-off and is not part of this repository. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is in signoff/pending, which CI prints. The other tools are ngspice, xschem, Icarus Verilog and tclsh with tcllib, with the SKY130 kit under $PDK_ROOT. `.ci/run` installs the Debian packages (make, tcl, tcllib) and checks that the rest is present.

## Ports

| Port | Dir | Domain | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | core supply |
| VDDH | supply | 3.0 to 3.6 V | gate supply |
| clk_ref | in | VDD | 15.625 MHz reference, stopped at the pin by an isolation cell in power-down |
| rst_n | in | VDD | asynchronous reset: code 32, search cleared, pgate forced to power-down |
| en | in | VDD | high runs the ring and the gates, low powers down |
| start | in | VDD | level; one trim search per assertion |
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
- The 3.3 V rising and falling edges are balanced through the shifter, the combiners and the drivers, so every handoff (DG included) stays within about 8 ps hot and cold.
- doc/design_review.rst holds the review of the plan and of the landed design, doc/failures.md the design failures met so far, doc/crossings.md the runs off the corners.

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

The command benches share scripts/corebench.tcl. Each holds one ngspice session in pipe mode for the whole search and the measurement at the code found, on the deck built from benches/drivers.cir and its own circuit (benches/trim.cir or benches/core.cir). Each visited code is simulated with alterparam and reset for 65 ns with a 20 ps step, and its frequency over the last four periods is returned to the search in Icarus. The step moves the frequency by under 0.05% against 10 ps, far below one count in 256. The search stays on the whole core in the pulses and wake benches, because a separate deck would draw another mismatch sample than the one measured. The measurement code is scripts/wave.tcl, tested by tests/run.tcl.

benches/blocks.toml includes the macro's configuration and adds the block benches (ring_blk, pulsegen_blk, lvlshift_blk, pgate_blk, ringcode, fi) and the crossing corners, for `make sim`, `make mc` and the crossings. CI does not run it.

Bench times from CI's own run on a clean clone of ee31320 (8 cores), each run on one thread, so wall time is CPU time. They are taken from the file times of each run folder by scripts/benchtimes.tcl.

| Bench | Runs | CPU time, all runs | Longest run |
|---|---|---|---|
| trim | 4 | 9.8 min | 2.6 min |
| dac | 24 | 2.5 min | 0.1 min |
| pulses | 14 | 69.9 min | 6.0 min |
| wake | 4 | 41.8 min | 10.7 min |
| standby | 1 | 4.0 min | 4.0 min |
| startup | 4 | 16.2 min | 4.2 min |
| stability | 4 | 0.1 min | 0.0 min |
| unpowered | 4 | 7.9 min | 2.0 min |
| all benches | | 152.3 min | |

The planted fault (the bleed's gate on VDDH, tests/faults/pgate_bleed_off.patch) reruns the unpowered bench at the four corners, another 6.5 CPU-minutes. That CI run (`.ci/run`) took 23.1 minutes in all, about 160 CPU-minutes, and prints its own time on its last line. The longest single run, a wake run of 10.7 minutes, sets the floor on any number of cores. On 2 cores the same work would take about 80 minutes.

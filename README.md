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

The last whole run of `signoff run signoff/sictap.toml` was CI's, on a clean clone of commit 91d00fb, on the schematic with estimated wire loads (no layout is drawn yet). It ended SIGNOFF OPEN: every row that is not met, and every part not built yet, stands in signoff/pending. It gave the same figures as the run on e0edff0, whose circuits are the same.

| Row | Limit | Worst | Corner | Source |
|---|---|---|---|---|
| Ring frequency with the searched code | at least 243.75, at most 256.25 MHz | 249.01 | ff_hot | schematic |
| Largest frequency step between adjacent codes at the searched code | at most 1.5 % | 1.379 | ff_hot | schematic |
| Frequency at code 0 (250 MHz lies inside the range) | at most 250 MHz | 235.35 | ff_hot | schematic |
| Frequency at code 63 (250 MHz lies inside the range) | at least 250 MHz | 251.27 | ss_cold | schematic |
| Smallest tail-current step over all 63 code steps | at least 0 % | 0.53692 | ff_hot | schematic |
| Smallest tail-current step, fixed-seed mismatch | at least 0 % | 0.4012 | tt sample 3 | schematic |
| Main function at typical: periods with the right sequence, of the last 8 | at least 8  | 8 | tt | schematic |
| Main function at every corner: periods with the right sequence, of the last 8 | at least 8  | 0 (missed) | ss_cold | schematic |
| Collection-gate pulse width at 50% of the gate swing, each gate | at least 293, at most 373 ps | 317.5 | ss_cold | schematic |
| Spread of width across the five collection gates | at most 25 ps | 0 | tt | schematic |
| Spread of width across the five collection gates, fixed-seed mismatch | at most 25 ps | 36.9 (missed) | tt sample 6 | schematic |
| Time both gates of an adjacent pair (drain included) are above 50% of the gate swing | at most 30 ps | 6 | tt | schematic |
| Active power from both supplies with all six loads | at most 10 mW | 8.322 | tt | schematic |
| Enable to the first of the in-specification pulses, code from retention | at most 40 ns | 999 (missed) | ss_cold | schematic |
| Power-down current from both supplies, retention kept | at most 2 uA | 0.60096 | ff_hot | schematic |
| Enable to oscillation, ring forced into its latched state | at most 40 ns | 33.91 | ss_cold | schematic |
| Enable to the self-biased reference within 2% of its final current | at most 40 ns | 22.966 | ff_hot | schematic |
| Phase margin of the self-biased reference's loop | at least 45 deg | 67.501 | ss_cold | schematic |
| Real-number model against the transistors on the trimmed frequency | at most 1 % | not built | | |
| Self-checking trim bench around the model: failed checks | at most 0 | not built | | |
| Self-checking trim bench around the model: cases run | at least 2 | not built | | |
| Output bits unknown after reset, Icarus | at most 0 | not built | | |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 ns | not built | | |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 ns | not built | | |
| Violations left by the detailed router | at most 0 | not built | | |
| Ring frequency in the 400 MHz range, searched code | at least 390, at most 410 MHz | not built | | |
| Collection-gate pulse width in the 400 MHz range | at least 168, at most 248 ps | not built | | |
| Collection-gate pulses narrower than 293 ps around power-down entry and release | at most 0  | 0 | tt | schematic |
| Power-down intervals in which a collection gate left low or the drain gate left high | at most 0  | 0 | tt | schematic |
| en_h after rst_n with en low and pgate's storage set to running | at most 0.3 V | 1.3588e-08 | ff_hot | schematic |
| Supply current after rst_n with en low and pgate's storage set to running | at most 2 uA | 0.65224 | ff_hot | schematic |

## Use

| Command | What it runs |
|---|---|
| `make sim` | the whole macro at one point (the pulses bench: trim search, then the gate outputs), as `make sim CORNER=ss_cold VDD=1.62 VDDH=3.0 TEMP=-20`; CORNER is tt, ss_cold or ff_hot |
| `make test` | everything CI runs: the netlists, the script and logic tests (`N passed, N failed`), and `signoff run` on every configuration in signoff/ |

The project needs the `signoff` command installed on the machine; it is the project's sign-off and is not part of this repository. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which CI prints. The other tools are ngspice, xschem, Icarus Verilog and tclsh with tcllib, with the SKY130 kit under $PDK_ROOT. `.ci/run` installs the Debian packages (make, tcl, tcllib) and checks that the rest is present.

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
- The trim search counts ring_clk divided by 16 on a free-running Gray counter and samples it at both ends of a 256-cycle window, so 250 MHz gives 256 and a stopped ring 0. It keeps the nearer of the last kept and the last rejected trial, and tries code 0 when nothing was kept.
- busy lowers only en_h, so the ring keeps running while the search counts it. The pulses and wake benches simulate every visited code with busy high.
- en_h changes only on a falling edge of p1 (7T/12), so with pgate's delay it reaches the combiners inside the drain-gate window and power-down entry and release never cut a pulse.
- doc/design_review.rst holds the review of the plan, doc/failures.md the design failures met so far.

## Benches

| Bench | Kind | Holds | Figures |
|---|---|---|---|
| trim | Tcl command | phasegen, tailbias, RTL search in Icarus | freq_mhz, step_pct, f_code0_mhz, f_code63_mhz |
| dac | deck | tailbias | min_step_pct |
| pulses | Tcl command | sictap_core, RTL search, six 100 fF loads | good_periods, width_ps, spread_ps, overlap_ps, power_mw |
| wake | Tcl command | sictap_core, RTL search | wake_ns, runts, gate_faults |
| standby | deck | sictap_core, clk_ref isolation cell | idd_ua |
| startup | deck | ring, tailbias, pgate | latched_start_ns, bias_start_ns |
| stability | deck | vref, loop broken | pm_deg |

The command benches hold one ngspice session in pipe mode for the whole search and the measurement at the code found. Each visited code is simulated with alterparam and reset, and its frequency is returned to the search in Icarus. The measurement code is scripts/wave.tcl, tested by tests/run.tcl.

Bench times from the last whole run (commit e0edff0, 8 cores), each run on one thread, so wall time is CPU time. They are taken from the file times of each run folder.

| Bench | Runs | CPU time, all runs | Longest run |
|---|---|---|---|
| trim | 3 | 16 min | 6.0 min |
| dac | 23 | 2.5 min | 8 s |
| pulses | 13 | 86 min | 7.5 min |
| wake | 3 | 35 min | 12 min |
| standby | 1 | 4.5 min | 4.5 min |
| startup | 3 | 12 min | 4.3 min |
| stability | 3 | 5 s | 2 s |

That whole signoff run took 24.7 minutes and 156 CPU-minutes. CI on a clean clone of 91d00fb (`.ci/run` with an empty HOME) took 20.3 minutes and 125 CPU-minutes in all, and prints its own time on its last line.

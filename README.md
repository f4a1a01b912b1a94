# Sictap

Sictap is a pixel-local gate-driver hard macro for a stacked burst-mode image sensor, on SKY130 at transistor level. A six-stage pseudo-differential DCVSL ring, trimmed to 250 MHz against a 15.625 MHz reference, gives twelve phases spaced T/12. Six level shifters lift them to 3.3 V, and six combiners with tapered drivers turn neighbouring phases into five sequential collection-gate pulses (CG1 to CG5, 333 ps each) and a drain-gate signal DG, which is high for the other seven twelfths of each period. Each output drives a 100 fF gate and its bump. Between bursts the macro powers down with the collection gates low and the drain gate high, keeps its code in always-on retention, and wakes to in-specification pulses within 40 ns.

```
              VDD (1.62-1.98 V)                              VDDH (3.0-3.6 V)
 en, busy, rst_n -> pgate ----- en_b, kick -----+      en_h -------------------------+
                    (clamps, kick, enable       |                                    |
                     shifter, release on p3)    v                                    v
 code[5:0] -> tailbias -- ntail, ptail --> ring (6 x dcvsl) == 12 taps ==> lvlshift x6 == P, Pb ==> pulsegen --> cg1..cg5, dg
   ^          (vref + 63 dacunit)            |                                               (comb_and x5,     (100 fF each)
   |                                         +-- ring_clk, tap3 (tapbuf)                      comb_or, driver x6)
   +-- sictap_trim (SystemVerilog): divide by 16, Gray count, 256-cycle window, binary search, retention <-- clk_ref
```

## Results

RESULTS_TABLE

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

- The ring frequency is set by the tail current of the six stages. tailbias adds 1 to 32 repeated unit cells under the code to a fixed base, so f(code) is close to fb (1 + u code).
- The trim search counts ring_clk divided by 16 on a free-running Gray counter and samples it at both ends of a 256-cycle window, so 250 MHz gives 256 and a stopped ring 0. It keeps the nearer of the last kept and the last rejected trial, and tries code 0 when nothing was kept.
- busy lowers only en_h, so the ring keeps running while the search counts it. The pulses and wake benches simulate every visited code with busy high.
- en_h changes only on a falling edge of p3, inside the drain-gate window, so power-down entry and release never cut a pulse.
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

BENCH_TIMES

# Design failures

Each entry is a failure met in simulation, with its cause and the fix.

## Ring taps shorted to the 3.3 V phases

The first trim run at tt found the ring stopped at every code, with p0 resting at 2.5 V. phasegen named the ring's 1.8 V taps p0 to p5 and the shifter outputs P0 to P5. SPICE node names are not case-sensitive, so each tap was tied to its own shifter's 3.3 V output. The taps inside phasegen are now tap_p and tap_n.

## Reset not seen by the ring-domain counter in Icarus

With the ring stopped from the start, the trim search ran until its time-out instead of ending with error. The testbenches declared rst_n low at time zero, which Icarus does not treat as a falling edge, and the ring-domain counter has no other clock, so the Gray count stayed unknown. The testbenches now drive a real reset pulse (high, then low for 200 ns). A stopped ring then ends the search with error high after one window.

## f(I) of the loaded stage, and the choice of u and the reference

Before the reference and the unit size were chosen, we drove the six stage tails from a bench current through a diode matched to one tail (benches/fi.sp) and measured the ring frequency at VDD/2. The PMOS header took pshare times the tail current from a second matched diode. Every tap carried its shifter input, its tap buffer and 4 fF of estimated wire. The fixed share is `a / T` in a fit `T = a + b / I` between two currents.

The first stage (pair W=1, tail W=2 L=0.5, loads W=1, header W=4 L=0.5) failed in two ways. With its loads unstarved it did not oscillate below about 160 uA at tt, because the tail could not pull a node down against a fully on load, and it reached only 154 MHz at 320 uA. Starved at half the tail current, its fixed share was 28 to 44% at tt and 49 to 66% at ss_cold, far over the 10% the trim range allows. We therefore starve the PMOS loads through ptail from the same DAC sum and widened the stage to pair W=3, tail W=12 L=0.5, loads W=2 L=0.15, header W=24 L=0.3.

Released stage, schematic, `signoff sim` of benches/fi.sp:

| Corner | 260 uA | 340 uA | 440 uA | 520 uA | Fixed share |
|---|---|---|---|---|---|
| tt | 161.5 MHz | 218.7 MHz | 284.2 MHz | 325.1 MHz | -0.6% |
| ss_cold | 173.9 MHz | 219.1 MHz | 255.9 MHz | 274.9 MHz | 26.5% |
| ff_hot | 162.3 MHz | 227.3 MHz | 304.3 MHz | 357.5 MHz | -9.2% |

- Near 260 uA the three corners agree within 10% at a fixed current, so the reference should hold its current nearly constant over corners. It is a VGS/R reference on res_high_po. A constant-gm reference would move as 1/(mobility R^2), about -30% at ss_cold and +50% at ff_hot.
- ss_cold compresses the top of the range, because the load PMOS and the header run out of headroom at 1.62 V. f(63) still reaches 257 MHz there.
- ff_hot is the steepest corner, about 1.1 MHz/uA near 250 MHz. With u = 1/70 its step there would be about 1.7%, over the 1.5% limit, so we take u = 1/90 (a base of 90 units). The plan's u of 1/70 is therefore not used.
- Below about 150 uA the stage stalls at every corner, so the base current never goes that low.

## Ring stage stalls and saturates

The first stage stalled below 160 uA with unstarved loads and saturated above 200 uA because the loads, header and tail ran out of headroom at 1.62 V. Fixed by starving the loads through ptail and by the wider stage above.

## Reference start-up and stability

- A VGS/R reference with a follower and a PMOS diode in one branch needed about 2.1 V at ss_cold. The diode-connected mirror PMOS now feeds the resistor directly, and a second NMOS gain stage closes the loop.
- The first start-up pull-down held the mirror gate low and latched the reference with 3.5 mA of tail current. Start-up now lifts the loop through a PMOS push that lets go once the loop runs.
- The tail current first appeared 35 ns after enable, because the unit array's gate line (about 1.5 pF) sat in the loop and was slewed by 20 uA. The array's bias is now a copy outside the loop, with a slew device on pbias released when ntail rises.
- With the array's gate load on the loop's diode node, the phase margin was 14 degrees at 40 MHz. With the copy and a 10 x 10 um MOS capacitor it is 68.6 degrees at 32 MHz (benches/stability.sp, tt, schematic).

## False non-monotonic DAC steps

The dac bench first showed steps of up to -2% at ff_hot. Trapezoidal integration rang on the bias lines after each code change, and long time steps interpolated across a change. The bench now uses gear integration with a 2 ns step limit, and a static check at codes 30 to 34 agreed with it.

## Ring and bias leakage in power-down

Ring and tail bias drew 1.87 uA at ff_hot with en low. Off pfet_01v8 at L=0.15 leaks about 50 nA/um at 85 C, in every stage's load, the tap buffers and the unit inverters. The tap buffer PMOS, unit inverters and small switches moved to L=0.2, which left about 0.9 uA (scratch deck of ring and bias). The ring loads stay at L=0.15, because L=0.2 slows the ring by about 30% at ff_hot.

## Combiner balance and the drain-gate pair

- The first combiner (NAND PMOS 1 um, series NMOS 2 um) gave s = +145 ps at tt and widths near 480 ps, because the NAND's rise through one thick-oxide PMOS was far slower than its fall through the series NMOS pair. The NAND PMOS is now 2.1 um, and s moves about 100 ps per um of that width.
- comb_or sized like comb_and gave a DG-CG1 overlap of 92 ps at tt, because DG falls through the NOR's series PMOS (design review R3). The NOR's series PMOS is now 5.6 um.
- Wider comb_or pins alone loaded P5 and Pb0 more than the other phases and cut CG1's width to 308 ps. comb_and's pins carry gate-only dummies up to comb_or's pin capacitance, so every phase sees the same load.

## Shifter crossing moved by its load

Loaded by the final combiner pins (about 7.7 um of gate each), the shifter's outp and outn crossed 12 ps apart at tt and 18 ps at ss_cold. The trip inverters and the keeper now drive internal nodes, with an output buffer on each side, and the crossing skew is within 3 ps at the three corners (benches/lvlshift_blk.sp, schematic).

## Narrow pulses after wake, and a search that ended low at ff_hot

The first whole run (schematic, all corners) failed the wake row at ff_hot and counted 11 runts at tt and 36 at ff_hot. After each wake the ring started up to 30% fast and took about 30 ns to settle, so the first pulses after release were 235 to 290 ps wide. The same settling misled the search in the pulses and wake benches, which measured each visited code within 45 ns of wake. At ff_hot it ended on code 1, and the settled period was 4.14 ns, 3.5% slow, so no period passed the wake limits.

The cause was the unit array's gate line (pbias). The reference overshot at start-up, its copy branch pulled pbias low, and the start-up pull-down on pbias added to it. The copy alone then recharged the line slowly. We made the copy branch four times stronger (Mcopy, Mnmirror, Mnsink and Mpdiode, same unit current) and weakened the pbias pull-down to W=0.42 L=1. In a deck of ring and tail bias at ff_hot the first periods after start are now 2.81, 3.40, 3.84 and 4.03 ns against 4.14 ns settled, where they were 2.62, 2.79, 3.11, 3.45 and 3.73 ns. The ring starts a few ns later, so latched_start_ns at ss_cold rose from 26.7 to 35.5 ns (startup bench, schematic). Each visited code is now simulated for 65 ns and the trim bench for 90 ns.

## Time step too small at the stop time

With a 20 ps step limit, transients of the trim deck longer than about 70 ns ended with "Timestep too small" exactly at the stop time, although the waveforms were sound. The same runs pass with a 10 ps step and limit, which every bench now uses for runs of that length.

## Width spread under mismatch, and the shifter keeper

The first shifter (cross-coupled latch, trip inverters and a cross-coupled keeper) gave a width sigma of 14.5 ps and a worst spread of five widths of 60 ps in 10 mismatch samples at tt (benches/pulsegen_blk.sp, schematic), against 25 ps. Each width is the difference of two whole chains, shifter k-1's P rise and shifter k's Pb fall, so their mismatch does not cancel. The keeper held both outputs until the slow side of the latch flipped, about 570 ps after the fast side, and that latency carried most of the sigma. Larger devices and a stronger keeper cut it only to 55 ps over three further attempts.

The shifter is now a plain latch with no keeper. outp is one inverter on latch_n and outn two, so P rise and Pb fall, the two edges that set every CG and DG edge, both follow the fast fall of latch_n. The plan's mid-swing crossing of outp and outn therefore holds on the rising edge only (within 17 ps). On the falling edge Pb rises about 300 ps after P falls, which no gate edge uses. The worst spread in 10 samples is now 9.6 ps at tt, 14.9 ps at ss_cold and 7.7 ps at ff_hot (pulsegen_blk, schematic), and the width at ff with VDD 1.62 V and VDDH 3.0 V rose from 288 to 308 ps.

## Ring range after the heavier shifter input

The new shifter's thin input device is W=2.5 where it was W=1, so every ring tap carries about 2 fF more. In the wake bench at ss_cold the search then ran to code 63 and the ring settled at 243 MHz. A unit 9/8 larger (u = 1/80) still left f(63) at 241 MHz at ss_cold. We then raised every current by 8% and the unit by a further 11% (Mbase W=15.12, Mpdiode W=16.9), so u is now 1/72. The trim bench (schematic) then gives f(63) = 251.3 MHz at ss_cold, f(0) = 235.4 MHz and a step of 1.38% at ff_hot, all inside their rows with little margin. The plan's choice of u near 1/70 turned out right for the final load, after the f(I) study had pointed to 1/90.

## Power-down release cut a pulse at ss_cold

With the release on p3 falling (9T/12), en_h reached the combiners 1.1 ns after the tap edge at ss_cold, which is on the next CG1 rise. The wake bench at ss_cold then found DG low before the first released CG1 had crossed mid-swing (gate_faults = 1). The plan's phase assumed about 1 ns of margin on each side of the edge, which the thick-oxide enable shifter does not leave at -20 C. pgate now switches on p1 falling (7T/12), which puts en_h at the combiners about 0.8 ns inside the drain-gate window on either side at the three corners.

## pgate

- The kick lasted 58 ps with dlygate4sd1_1, which delays a rising edge by only 125 ps at tt. dlygate4sd3_1 gives a 338 ps kick.
- en_h fell 1.16 ns after its tap edge at ss_cold, because the enable shifter's fall waits for each side of its latch in turn against fully-on latch PMOS with a 1.62 V gate on g5v0d10v5 pull-downs. The latch is now asymmetric (Mlatchx 1.5/0.5, Mlatchy 0.42/0.5).
- With VDD absent and VDDH ramped in 10 ns, en_h rose to 2.4 V at tt (benches/pgate_blk.sp, flag unpowered_ok = 0 at every corner). The hold device only keeps a state that the latch has already won, and the latch lost the power-up race. The unpowered bench (whole sictap_core, schematic) also showed that en_h stayed at 3.3 V when VDD was removed while the gates pulsed, because the latch kept its running state with both pull-downs off. An always-on bleed PMOS (W=0.42 L=4) on shiftx now makes en_h low the only stable state without VDD. It draws current only while en_h is high. The pull-down of shiftx went from 4 to 8 um, so a 1.62 V gate still overpowers the latch and the bleed at VDDH 3.6 V. Widening the other pull-down too loaded release_n and moved en_h's fall to 1.19 ns after its tap edge at ss_cold, so that side stays at 4 um. The unpowered bench (schematic) then gives en_h under 0.01% of VDDH once VDDH is up, the collection gates at most 7.3% of VDDH (during the VDDH ramp) and DG at VDDH, at the four corners. Its first version stopped with "timestep too small" on the reference's MOS capacitor as VDD began to fall, with the trapezoidal rule at every corner, and integrates with gear now.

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

The shifter is now a plain latch with no keeper. outp is one inverter on latch_n and outn two, so P rise and Pb fall, the two edges that set every CG edge and DG's rise, both follow the fast fall of latch_n. The plan's mid-swing crossing of outp and outn therefore holds on the rising edge only (within 17 ps). On the falling edge Pb rises about 300 ps after P falls. DG's fall also needs P5 low, so that slow edge later set it at a low gate supply (below, drain gate behind P5's fall). The worst spread in 10 samples is now 9.6 ps at tt, 14.9 ps at ss_cold and 7.7 ps at ff_hot (pulsegen_blk, schematic), and the width at ff with VDD 1.62 V and VDDH 3.0 V rose from 288 to 308 ps.

## Ring range after the heavier shifter input

The new shifter's thin input device is W=2.5 where it was W=1, so every ring tap carries about 2 fF more. In the wake bench at ss_cold the search then ran to code 63 and the ring settled at 243 MHz. A unit 9/8 larger (u = 1/80) still left f(63) at 241 MHz at ss_cold. We then raised every current by 8% and the unit by a further 11% (Mbase W=15.12, Mpdiode W=16.9), so u is now 1/72. The trim bench (schematic) then gives f(63) = 251.3 MHz at ss_cold, f(0) = 235.4 MHz and a step of 1.38% at ff_hot, all inside their rows with little margin. The plan's choice of u near 1/70 turned out right for the final load, after the f(I) study had pointed to 1/90.

## Power-down release cut a pulse at ss_cold

With the release on p3 falling (9T/12), en_h reached the combiners 1.1 ns after the tap edge at ss_cold, which is on the next CG1 rise. The wake bench at ss_cold then found DG low before the first released CG1 had crossed mid-swing (gate_faults = 1). The plan's phase assumed about 1 ns of margin on each side of the edge, which the thick-oxide enable shifter does not leave at -20 C. pgate now switches on p1 falling (7T/12), which puts en_h at the combiners about 0.8 ns inside the drain-gate window on either side at the three corners.

## pgate

- The kick lasted 58 ps with dlygate4sd1_1, which delays a rising edge by only 125 ps at tt. dlygate4sd3_1 gives a 338 ps kick.
- en_h fell 1.16 ns after its tap edge at ss_cold, because the enable shifter's fall waits for each side of its latch in turn against fully-on latch PMOS with a 1.62 V gate on g5v0d10v5 pull-downs. The latch is now asymmetric (Mlatchx 1.5/0.5, Mlatchy 0.42/0.5).
- With VDD absent and VDDH ramped in 10 ns, en_h rose to 2.4 V at tt (benches/pgate_blk.sp, flag unpowered_ok = 0 at every corner). The hold device only keeps a state that the latch has already won, and the latch lost the power-up race. The unpowered bench (whole sictap_core, schematic) also showed that en_h stayed at 3.3 V when VDD was removed while the gates pulsed, because the latch kept its running state with both pull-downs off. An always-on bleed PMOS (W=0.42 L=4) on shiftx now makes en_h low the only stable state without VDD. It draws current only while en_h is high. The pull-down of shiftx went from 4 to 8 um, so a 1.62 V gate still overpowers the latch and the bleed at VDDH 3.6 V. Widening the other pull-down too loaded release_n and moved en_h's fall to 1.19 ns after its tap edge at ss_cold, so that side stays at 4 um. The unpowered bench (schematic) then gives en_h under 0.01% of VDDH once VDDH is up, the collection gates at most 7.3% of VDDH (during the VDDH ramp) and DG at VDDH, at the four corners. Its first version stopped with "timestep too small" on the reference's MOS capacitor as VDD began to fall, with the trapezoidal rule at every corner, and integrates with gear now.

## Pulse width and handoffs at slow and hot

With slow devices at 1.62 V, 85 C and VDDH 3.0 V the CG widths were 279 ps, and every gate stayed under mid-swing for 93 ps after CG5 fell (benches/pulsegen_blk.sp, schematic). The CG rise runs through outp, the NAND's series NMOS and the driver's rising stages, and it slowed by 134 ps from ss_cold to ss_hot. The CG fall through mid, outn, the NAND PMOS and the driver's falling stages slowed by only 83 ps. Once the pulse was short, the driver's inner nodes no longer reached the rails, and the width collapsed further.

The hot-sensitive edges of the rise path were sped up (Moutpp 3.6, NAND NMOS 6.0, driver Mn1 4.0) and the fall path rebalanced (Mmidp 1.05, NAND PMOS 6.0, Mp2 16.4, Mp3 22.6, Mn3 14.9). s is now +8.2 ps at ss_cold and -7.1 ps at ss_hot, and the widths are 326 to 342 ps at the four corners (pulsegen_blk). No sizing tried brought the cold-to-hot difference in s under 13 ps, so the handoffs are centred on it. outp and outn of the shifter now cross at 69% of VDDH, 82 ps apart at tt (lvlshift_blk), because the edges are balanced through the whole chain rather than at the shifter outputs.

## Drain-gate handoffs

DG rose 23 ps after CG5 fell at tt and 93 ps after it at ss_hot. The DG rise went through one 3.5 um NMOS while the 11 um Mpa was still turning off, and the DG fall through three series PMOS was the most temperature-sensitive edge in the block. comb_or now has Mna 6.0 and Mpa 8.5, Mpb 13.5 and Mnb 1.0, so both pins keep comb_and's 14.5 um of gate, and the static Mpen is 90 um. CG5-DG now lies between -7.3 and +6.1 ps and DG-CG1 between -8.4 and +7.8 ps at the four corners (pulsegen_blk).

## Drain gate at power-down entry

Behind the old enable inverter (0.42/0.84) the 90 um Mpen turned off too slowly, and DG fell to 53% of VDDH when Pb0 fell at ff with VDDH 3.0 V and 85 C. pulsegen_blk now drops en_h through a copy of pgate's output stage 1.0 to 1.1 ns after p1 falls, the latest that pgate gives, and checks from that edge that every CG stays under 10% and DG over 90% of VDDH. With the enable inverter at 3.0/10 and Mnen at 3.0, DG holds at 99.99% at every corner and crossing, and still holds with en_h 0.4 ns later.

## Trim range at slow devices, 85 C and high resistors

At ss_hot the search ran to code 63 with the ring at 240.8 MHz, while ff_hot started at 235.5 MHz at code 0. One cause at a time was varied from tt in a deck of ring and tail bias:

| Cause | Points | Tail current at code 0 | f(0) |
|---|---|---|---|
| Process | ss / ff | 1990 / 1819 uA | 201.0 / 206.3 MHz (1.03 : 1) |
| Passives | high / low | 1662 / 2242 uA | 171.3 / 243.5 MHz (1.42 : 1) |
| Supply | 1.62 / 1.98 V | 1817 / 1962 uA | 197.5 / 198.0 MHz (1.00 : 1) |
| Temperature | -20 / 85 C | 1994 / 1765 uA | 202.3 / 198.3 MHz (1.02 : 1) |

The VGS/R core already cancels process, supply and temperature. The spread comes from res_high_po's corner, because the current goes as R^-1.25. A reference current proportional to VDD/R was built and not kept. At a fixed current this ring's f(0) does not change with VDD, so VDD/R would add a supply term of about 1.22 : 1 (predicted from operating-point currents) and lose the process tracking of VGS. Its transients at ss_hot and ff_hot also left vx stuck near 1.4 V.

Msense instead became W=0.42 L=0.5 (was W=1 L=2). Its VGS now rises at ss and falls at ff by a little more than the ring's speed moves at a fixed current, and the resistor units went from L=57 to L=50.5 to re-centre the window. Over the four corners f(0) now spans 171.8 to 248.4 MHz (was 155.4 to 235.5), and every range row is met, with f(63) = 251.7 MHz at ss_hot and f(0) = 248.4 MHz at ff_hot (trim bench, schematic). The margins are about 0.6% each, well short of the 244 and 256 MHz that would leave room for a search residual. The top of the range at ss_hot is set by the ring, not the bias: from code 62 to 63 the frequency rises 0.29%, about half the current step, because the stage runs out of headroom at 1.62 V and 85 C. At the ff_cold crossing the step at code 0 is 1.77%.

## Width spread under mismatch, by device group

Mismatch was drawn in one device group at a time with benches/ring_blk.sp at tt (tailbias and phasegen at code 23, pulsegen with its 100 fF loads, 10 samples, seed 1). A study copy of the kit's device subcircuits, kept out of the project, let each instance switch its own draw, and every group took exactly the values it has in the full sample (all groups drawn reproduced the full samples). sigma is the rms deviation of the five intervals t(Pbk fall) - t(P(k-1) rise) from their mean in each sample.

| Group | sigma (ps) | Worst interval spread (ps) | Worst CG width spread (ps) |
|---|---|---|---|
| every device | 7.20 | 25.0 | 35.3 |
| ring tails | 0.61 | 2.3 | 2.9 |
| ring headers | 2.24 | 8.8 | 11.0 |
| pairs and loads | 5.12 | 20.5 | 26.0 |
| pairs only | 1.75 | 7.8 | 9.7 |
| loads only | 4.77 | 20.1 | 25.1 |
| clamps, kick, enable, tap buffers | 0.19 | 0.8 | 1.0 |
| tail bias (vref, dacunit) | 0.01 | 0.04 | 0.09 |
| shifters | 3.61 | 15.4 | 19.7 |
| combiners and drivers | 0.07 | 0.3 | 9.7 |

The cross-coupled loads (W=2 L=0.15) carry about half of the variance and the shifters most of the rest. The tail bias moves every stage together, so it shifts the frequency at a fixed code (12 MHz sigma) and leaves the spread alone.

Growing the ring's devices at constant W/L cost more frequency than it bought in matching (ring_blk at tt, schematic):
- A header at 48/0.6 slowed the ring by 19%.
- Loads at 3/0.225 slowed it by 31%, and loads at 4/0.15 by 38%.
- Two 44/0.3 headers in series held tt within 0.4%, but moved ss_hot by -2.3% and ff_hot by +4.9%, delayed ptail's settling by about 15 ns, and cut the header group's sigma only from 2.24 to 1.93 ps.

The stage is therefore unchanged. The loads cannot grow without more current or another load structure, which would move the trim range as well.

## Tail-bias mismatch at a fixed code

The tail bias moves the ring frequency at a fixed code by about 12 MHz sigma at tt. With five seeded samples of the trim bench this fails trim_range_high at ss_hot in three samples (f(63) down to 247.1 MHz) and trim_range_low at ff_hot in one (f(0) = 252.8 MHz), while the searched frequency stays inside 247.1 to 252.8 MHz. Each device's share was estimated on the ring and tail-bias deck by shifting its threshold by the kit's own sigma, one device at a time:

| Device | Size | Share at tt, code 32 (MHz, 1 sigma) |
|---|---|---|
| Mfeed | 5.7/0.5 | 6.7 |
| Msense | 0.42/0.5 | 5.2 |
| XMptail | 6/0.3 | 4.7 |
| XMpsink | 1.5/0.5 | 3.6 |
| XMntail | 3/0.5 | 3.1 |
| Mpdiode, Mcopy, Mload, Mbase | | 2.1 to 2.9 each |
| root sum of squares | | 12.1 (3.8%) |

No single device dominates, so halving the spread needs every stage of the chain larger, and the ntail and ptail diodes can only grow with more current because their L must match the ring's tails and headers. A first attempt at three times the DAC current and four times the reference's area moved the nominal range by 3 to 10%, because the 0.84 um units and the narrow mirror fingers do not keep their current ratio when the width or the finger count changes. It was not kept. A resize must keep every finger's width and be checked against the nominal range before the mismatch runs.

## Drawn core: tap wiring far above the estimate

The first extraction of phasegen put 12 to 13 fF of wiring on every ring tap, against the 4 fF that the schematic carried as an estimate, and the ring at code 0 and tt fell from 243 MHz (schematic without wires) to 116 MHz (phasegen bench). One lumped capacitor per tap on the schematic gives 243, 204, 176 and 155 MHz for 0, 4, 8 and 12 fF, so the extracted core behaved like about 19 fF per tap. Couplings between complementary taps, and between a stage's output and its opposite-phase input, switch against each other and count about twice. Stripping every other parasitic from the extracted netlist left the frequency at 242 MHz, so the taps alone cause the loss.

The stage was drawn again with the pair on the tail, the loads under the header and the small devices on each output in one row beside the pair. outp fell from 5.86 to 3.30 fF inside the cell and outp to outn from 0.71 to 0.30 fF. The p and n links, which ran side by side 1 um apart, now run on tracks on either side of the pads. The ring at code 0 and tt now runs at 146.4 MHz with 9.7 to 10.5 fF per tap (about 14 fF equivalent).

The range no longer covers 250 MHz at the slow corners. With the drawn core the trim bench gives f(0) and f(63) of 146.4 and 254.3 MHz at tt, 123.5 and 186.5 at ss_hot, 121.1 and 191.5 at ss_cold and 178.6 and 308.2 at ff_hot. A resize was studied on the schematic with 10 and 12 fF lumped on every tap (phasegen bench at codes 0, 1, 31, 32, 62 and 63):
- More current alone does not help. Raising the stage current 1.5 times through larger tails and headers moved f(63) at ss_hot only from 185 to 223 MHz, because the stage runs out of headroom at 1.62 V and 85 C, while f(0) at ff_hot rose from 183 to 276 MHz. On the first drawing of the core (before the stage was drawn again), 1.7 times the current through smaller bias diodes gave 199.6 MHz at ss_hot against 303.1 MHz for f(0) at ff_hot.
- Wider pairs and loads are the knob that favours the slow corner, because at 1.62 V the fall is limited by the pair's gate drive. Pairs 6/0.15 (nf 4), loads 4/0.15, tails 36/0.5 (nf 6) and headers 84/0.3 (nf 14), with the bias diodes widened to match, meet the range rows at every corner (f(63) 266 MHz at ss_hot and f(0) 214 MHz at ff_hot at 12 fF), for about 0.3 mW more ring power at tt.
- The strong loads then fight the fall, so f follows k (I - I0) with I0 of 10 to 23 of the 72 base units, and the step from code 0 to code 1 grows to 1.62% at ss_hot and 1.98% at ff_hot, over the 1.5% row.

The resize was not adopted. It breaks the step row, it needs the stage drawn again with devices about three times as large, and the wake, start-up and mismatch benches have not seen it. A bias with less spread over corners, or the resize with narrower loads and more base units, are the next things to try.

## Pulse widths on the drawn shifter

On the drawn core the collection-gate pulses came out 380 to 393 ps wide at tt, with 54 ps of overlap (pulses bench), against 332 to 343 ps on the schematic. In the drawn shifter Pb fell 144 ps after P rose, against 105 ps on the schematic, because the mid node, which runs 9 um across the cell to the Pb driver, carries 2.8 fF of wiring on a 1.05 um pull-up. Mmidp was widened to 1.5 um (placed 0.225 um higher so that its gate contact stays where it was). Pb now falls 108 ps after P rises in the drawn core, and the widths are 332 to 346 ps at tt and 337 to 350 ps at ff_hot, with at most 10.7 ps of overlap. The schematic shifter, which block benches such as lvlshift_blk still simulate, now carries the same 1.5 um device without the drawn mid node, so its Pb falls earlier there than in the macro.

## Interval spread of the drawn ring

The twelve tap intervals of the drawn ring differ by 44 ps at tt (phasegen bench, extracted), against 0.4 ps on the schematic. The links of the upper row run left to right and those of the lower row right to left, so a track passes over the receiving stage in one row and over the driving stage in the other. In the upper row the p output of each stage couples 0.5 to 0.6 fF to the n input of the same stage, which switches the other way, against about 0.2 fF in the lower row, and the two crossings at the row ends see other neighbours again. Three other arrangements were drawn and measured the same way:
- Stubs stepping away from the stage's axis in both rows put two links of one track on top of each other (LVS found the short).
- Stubs outside the pads, with the input stub first along the row, gave 59 ps.
- Tracks moved 5.5 um from the pads, over the tails and the headers, gave 58 ps, because the crossings' side steps then ran beside the last p link.

The kept arrangement (tracks 2.5 um from the pads, stubs 0.8 um, output stub ahead) gives 44 ps. Every link needs the same neighbours, which the tracks over the stage cells cannot give. A routing channel of its own beside each row, with the tracks shielded from each other, is the next step.

## Tap load of one ring node, and the sigma budget

The first drawing (commit 2851602) was taken apart by contributor before the core was rebuilt. The wiring comes from the extracted netlist that `signoff run signoff/phasegen.toml` wrote on that commit, summed per ring node by the net at the other end of each capacitor (scripts/tapload.tcl). The device terms are the charge that a 0 to 1.8 V ramp of the node moves into each device with its other terminals held at their switching values (a scratch ngspice deck at tt, outside CI). Those terms leave out the Miller part of the gate-drain overlaps, whose other side switches the other way, so they add up to less than the load that the ring itself shows. The ring's own figure is the effective load: the schematic ring at code 0 and tt ran at 243, 204, 176 and 155 MHz with 0, 4, 8 and 12 fF lumped on every tap, which fits f = k / (C0 + C) with C0 = 21 fF, and the drawn core's 146.4 MHz then stands for about 35 fF.

| Contributor on one ring node (first drawing) | fF |
|---|---|
| Next stage's pair gate (3/0.15, nf 2) | 3.15 |
| Own cross-coupled load's gate (2/0.15) | 1.68 |
| Own pair drain and load drain | 0.86 + 1.19 |
| Clamp, kick and matching drains (0.42 wide) | 0.89 |
| Tap buffer input (0.42/0.15 and 0.84/0.2) | 1.41 |
| Shifter input (2.5/0.15) | 2.90 |
| Devices, single-terminal sum | 12.1 |
| Devices, effective from the ring (C0) | about 21 |
| Wiring to VSS | 2.5 to 4.5 |
| Wiring to VDD | 1.3 to 2.2 |
| Coupling to the complementary tap | 1.2 to 1.6 |
| Coupling to the stage's own source and top nodes | 1.1 to 1.3 |
| Coupling to other ring nodes | 1.0 to 1.7 |
| Coupling to ntail, ptail, en_b and kick | 0.5 to 0.7 |
| Coupling to other stages' source and top nodes | 0.2 to 0.4 |
| Coupling to buffer and shifter nets | 0.25 to 0.45 |
| Wiring, total per node | 9.7 to 10.5 |

Per node, in fF (first drawing, extracted, `tclsh scripts/tapload.tcl` on that netlist):

| node | VSS | VDD | twin | own source, top | other taps | bias, enable, kick | buffers | shifters | other stages | total |
|---|---|---|---|---|---|---|---|---|---|---|
| tap_p0 | 3.74 | 1.36 | 1.29 | 1.26 | 1.32 | 0.63 | 0.13 | 0.13 | 0.21 | 10.07 |
| tap_p1 | 3.88 | 1.35 | 1.20 | 1.25 | 1.51 | 0.61 | 0.13 | 0.13 | 0.21 | 10.27 |
| tap_p2 | 3.67 | 1.32 | 1.29 | 1.20 | 1.74 | 0.72 | 0.14 | 0.13 | 0.21 | 10.42 |
| tap_p3 | 3.91 | 1.34 | 1.41 | 1.20 | 1.15 | 0.63 | 0.12 | 0.13 | 0.25 | 10.14 |
| tap_p4 | 3.88 | 1.36 | 1.46 | 1.19 | 1.28 | 0.61 | 0.13 | 0.13 | 0.25 | 10.28 |
| tap_p5 | 3.82 | 1.37 | 1.64 | 1.20 | 1.12 | 0.49 | 0.16 | 0.13 | 0.33 | 10.27 |
| tap_n0 | 2.52 | 2.17 | 1.29 | 1.08 | 1.34 | 0.57 | 0.29 | 0.13 | 0.39 | 9.79 |
| tap_n1 | 2.64 | 2.15 | 1.20 | 1.08 | 1.74 | 0.50 | 0.29 | 0.13 | 0.39 | 10.11 |
| tap_n2 | 4.47 | 1.32 | 1.29 | 1.09 | 1.09 | 0.56 | 0.13 | 0.13 | 0.29 | 10.39 |
| tap_n3 | 2.74 | 2.19 | 1.41 | 1.16 | 0.98 | 0.50 | 0.30 | 0.13 | 0.31 | 9.74 |
| tap_n4 | 2.68 | 2.15 | 1.46 | 1.16 | 1.43 | 0.49 | 0.29 | 0.13 | 0.30 | 10.09 |
| tap_n5 | 3.55 | 1.27 | 1.64 | 1.11 | 1.71 | 0.74 | 0.13 | 0.13 | 0.22 | 10.49 |

The budget of the rebuilt core takes the shifter off the ring node (it hangs on the buffer output), holds the wiring to 3 fF and the coupling to the complementary tap to 0.3 fF, and counts the gate area that matching needs before the range is computed.

| Ring node load | First drawing | Budget |
|---|---|---|
| Stage devices, effective | about 18 fF | grows with the loads' and pairs' gate area (below) |
| Shifter input and its wire | 2.9 fF plus its climb | none |
| Tap buffer input | 1.4 fF | 1.4 fF (first stage unchanged) |
| Wiring to supplies and other nets | 8.4 to 9.3 fF | at most 3 fF |
| Coupling to the complementary tap | 1.2 to 1.6 fF | at most 0.3 fF |

The interval sigma budget splits the 4.5 ps that the spread row allows (architecture, Budgets) over the device groups. The first drawing's figures are the per-group study above (ring_blk, tt, schematic, 10 samples). A group's sigma goes as one over the square root of its gate area at a fixed delay sensitivity, which gives the area that each group needs:

| Group | First drawing (ps) | Budget (ps) | Gate area per device, first drawing | Area for the budget |
|---|---|---|---|---|
| Cross-coupled loads | 4.77 | 2.5 | 0.30 um2 (2/0.15) | 1.09 um2 |
| Pairs | 1.75 | 1.2 | 0.45 um2 (3/0.15) | 0.96 um2 |
| Headers | 2.24 | 1.4 | 7.2 um2 (24/0.3) | 18.4 um2 |
| Tails | 0.61 | 0.5 | 6.0 um2 (12/0.5) | 8.9 um2 |
| Tap buffers | 0.19 (unloaded) | 1.5 | 0.13 um2 input, 0.46 um2 output | as loaded |
| Shifters | 3.61 | 2.5 | 0.38 um2 input | 2.1 times today's |
| Combiners and drivers | 0.07 | 1.0 | | unchanged |
| Root sum of squares | about 7 | 4.4 | | |

The loads' and pairs' areas sit on the ring nodes. At the same W/L, the budget's loads and pairs add about 7 and 4 fF of gate to every node (Cox about 8.4 fF/um2), which is more than the wiring that the redrawing saves, and so the range is computed with them. A header that sets the rising edge makes the loads' thresholds matter less, which is the cheaper way to their share.

## Kick not exercised by the startup bench

With stage 0's kick tied off, the startup bench at tt still started from its forced latched state in 24.25 ns, against 24.28 ns with the kick. The forced state does not hold once the clamps release, so the bench does not show what the kick is for. The planted circuit fault for the startup bench therefore removes the ring's crossover at stage 0, which the bench catches (ring_start reads 1000 ns).

## Slow corners measured at last

The pulses and wake benches ran a fixed 90 ns record from power-up, sized for a 250 MHz ring. At ss_hot the drawn ring ends at code 63 and 186 MHz, so the record held only 9 CG1 pulses and both benches stopped without a figure. The record now lasts 35 ns plus twelve periods of the searched frequency (90 ns at least, so tt and ff_hot are unchanged), and the slow corners are judged like the others. At ss_hot the pulses bench then gives (extracted phasegen, `signoff sim signoff/sictap.toml pulses --corner ss_hot` on the change that became b856292, and the same figures in CI's run on a clean clone of b856292) 8 of 8 good periods, widths of 441.7 to 459.2 ps (T/12 is 447 ps there), a spread of 17.5 ps and overlaps of at most 4.6 ps, so only the width row misses there, because of the ring's range.

## Ring range: a larger stage with more base units

A fourth study of the stage and the bias, on the schematic outside CI (scratch runs of ring, tap buffers, shifters and tail bias, not a signoff bench), with 12 fF lumped on every tap and the shifters, tap buffers and tail bias as transistors (75 ns records, last four periods), looked for sizes that hold every range row with margin. Wider pairs (6/0.15, nf 4) and loads (4/0.15) as in the resize, with tails of 48/0.5 (nf 8), headers of 108/0.3 (nf 18), bias diodes of 6/0.5, 6/0.5 and 24/0.3 (nf 4), the reference resistors lengthened from 50.5 to 63 um and a smaller DAC unit (0.84/2.92) so that the base holds 105 units instead of 72, give:

| Corner | f(0) MHz | f(63) MHz | Code nearest 250 MHz | Largest step from 240 to 260 MHz |
|---|---|---|---|---|
| tt | 188.7 | 339.3 | 22 | 1.13% |
| ss_cold | 178.8 | 276.8 | 38 | 0.64% |
| ss_hot | 174.6 | 262.3 | 50 | 0.50% |
| ff_hot | 236.2 | 403.3 | 4 | 1.29% |

- With 14 fF per tap, which is closer to what the drawn core behaves like, f(63) at ss_hot falls to 249.9 MHz, just under the row's 250 MHz.
- The slow corners start late. With the larger ntail and ptail gate loads the first ring edge comes 31 to 35 ns after enable, which would likely break the 40 ns wake row.
- Narrower loads remove the fixed share of the delay but compress the top of the range at ss_hot, so they gain nothing. A longer reference sense device widens the spread over the corners. Every device-only current source considered moves the wrong way over the corners.
- The stage has about four times the gate area of the drawn one (59 against 15 um2) and the ring twice the power (1.14 mW at code 63 and tt against 0.58 mW).

These sizes were not adopted. They need the stage drawn again, a re-centring for about 14 fF per tap, and a faster bias start-up, and no sign-off bench has run on them. The range rows stay missed at ss_cold and ss_hot with the figures of the drawn core.

## Model law off away from its fit codes

The model's first law, 1/f = t_fixed + 1/(k I) fitted at two codes, was off by 7.3% at code 0 at tt and 5.9% at ff_hot, because the charge moved per period (the period times I) is not constant on the extracted ring. It rises with the current, by 9% from code 0 to 63 at tt and 24% at ss_cold (extracted phasegen, scans of 13 codes per corner outside CI). Three-term laws (an extra 1/I², 1/√I, I or log term, a power law, an offset current, a saturating current) either missed 0.5% at some corner or needed a negative t_fixed. The law now adds a square and a cube term of the starved delay's departure from its tangent, fitted at the fixed codes 0, 21, 42 and 62. Against the transistors (extracted phasegen, the same scans) at codes 0, 16, 32, 48 and 63 it is within 0.07% at every corner, and within 0.54% at code 4 at ss_cold, where the code-0 frequency is out of line with the other codes.

## 400 MHz range beyond the drawn ring

The range input adds a copy of the reference current to the DAC's diode, which raises the base and every unit by 1.6 together. The search in that range ends at code 63 with 212.8 MHz at ss_cold (fast bench, extracted phasegen, CI's run on a clean clone of b856292) and 304.1 MHz at tt (the same bench run alone at tt on that change), so the stretch rows miss. More current does not reach 400 MHz: 2, 3 and 4 times the normal range's current gave 319.6, 330.2 and about 330 MHz at tt (codes 63, 63 and 32, extracted phasegen, runs outside CI), because the stage saturates. The stretch range needs a faster stage, not a larger current.

## Retained code lost to a coarse step in the standby bench

With the synthesised logic in the standby bench, a 1 ns time step let the retained code flip from 32 to 0 without any error, so the current was measured on a state that the macro never holds. The bench now runs with a 0.2 ns step, which agrees with 0.1 ns within 0.01%, and prints retained_code and retention_flags so that a lost state shows (ff_hot, extracted phasegen, runs on the change that became b856292). No row holds those two figures yet.

## Flow timing through the kit's adder cells

The first flow run mapped the ring counter's load enable onto a chain of half-adder carries, which missed setup at 400 MHz and the slow corner by 0.45 ns. The adder cells are kept out of synthesis in flow/config.mk, and setup slack is now 0.0546 ns (CI's run on a clean clone of b856292). The isolation cell sits on the platform's don't-use list, which only stops the tools from choosing it. The instance from the RTL is kept and marked don't-touch, and the flow bench fails if it is changed or buffered.

## Stage and bias for the drawn load

The ring nodes now carry only the next stage's inputs, their own stage and one tap buffer input, and the shifters hang on the buffer outputs. The redrawn core is held to at most 3 fF of wiring to the supplies on every ring node and 0.3 fF between the two taps of a stage. benches/ringcode.sp now carries exactly that wiring on the schematic, with the six shifters (lvlshift, 4 fF of wire on each buffer output, 5.5 fF on each shifter output) behind the tap buffers as in phasegen. After the search it walks outwards until the codes on both sides of the band where a search can end (243 to 257 MHz) are measured, and prints the largest step in that band (band_step_pct), the step from code 62 to 63 (top_step_pct) and the VDD power at its first code (power_mw, ring, tap buffers, tap inverters and tail bias). With search=0 it runs one code only, which the spread runs below use. Every figure in this section comes from that bench on the schematic (`signoff sim benches/blocks.toml ringcode --schematic`, or a renamed copy of the cells with the sizes named), with ring and tail bias on transistors and a 20 ps time step (under 0.05% from 10 ps, as the README gives for the trim bench).

### Today's stage on the lighter load

With today's sizes the lighter taps make the ring far too fast and widen the spread of f(0):

| Corner | f(0) MHz | f(63) MHz | Code nearest 250 MHz | Largest step in the band | Step 62 to 63 |
|---|---|---|---|---|---|
| tt | 227.3 | 400.9 | 6 | 1.54% (codes 4 to 8) | 0.39% |
| ss_cold | 190.6 | 301.2 | not run | | |
| ss_hot | 191.5 | 292.6 | 28 | 0.75% (codes 23 to 33) | 0.30% |
| ff_hot | 288.9 | not run | | | |

S over the four corners is 288.9/190.6 = 1.52, and the span at ss_hot is 292.6/191.5 = 1.53, so the span is only 1.01 S. The stage saturates at ss_hot, where the step from 62 to 63 is 0.30% against a current step of 0.74%.

### Attempts

Each attempt is named by what it changes. f(0) and f(63) are at code 0 and 63 on the same bench, and the loads' sigma comes from the study below.

| Attempt | Change | ss_hot f(0), f(63), span | ff_hot f(0) | S (ss_hot to ff_hot) | Loads' interval sigma at tt |
|---|---|---|---|---|---|
| A | Mntail 3 to 4.2 (ring current x0.71) | 130.7, 240.1, 1.84 | 184.4 | 1.41 | 7.0 ps |
| A2, kept | Mntail 3 to 3.75 (ring current x0.8) | 149.3, 260.1, 1.74 | 216.0 | 1.45 | 8.4 ps |
| E | A with the header split per side (two 12/0.3, nf 2, one per load) | 176.4, 267.1, 1.51 | 295.5 | 1.68 | 1.6 ps |
| E3 | E with Mntail 6 (ring current x0.5) | 131.3, 210.4, 1.60 | 226.5 | 1.73 | |
| F | A with loads 2/0.3 | | | | 6.6 ps (ring 20% slower at code 39) |
| H | E with headers 3/1.2 and Mptail 1.5/1.2 | 125.1, 139.0, 1.11 | 264.3 | 2.11 | |
| H2 | E with headers 6/0.6 and Mptail 3/0.6 | 177.9 at code 0, 209.8 at code 25 | | | |

- Less current on the same devices is what restores the range. At lower current density the stage stays current-controlled longer at ss_hot (step 62 to 63 of 0.54% in A and 0.46% in A2, against 0.30% today), and the process term of f(0) shrinks, because at this density the VGS/R reference's process tracking matches the stage again.
- Splitting the header per side (E) lets each header set its own rising edge, and the loads' interval sigma falls from 7.0 to 1.6 ps. It also makes the rise start with the charge held on each header's drain node, which does not follow the current, so f(I) flattens (span 1.51 at ss_hot) and the fast corner runs away (S 1.68). Less current (E3) does not cure it. Narrow, long headers (H, H2), which would hold less charge on that node, run out of headroom at ss_hot: H reaches only 139 MHz at code 63.
- Longer loads (F) slow the ring by 20% and keep 6.6 ps of sigma.

The kept design (A2) leaves every stage device as it was and changes one bias device: Mntail W=3.75 L=0.5 nf=1 (was 3), so each stage tail (12/0.5) and, through Mpsink, each header run at 3.2 and 1.6 times the DAC sum instead of 4 and 2. The base (72 units), the unit (0.84/2), the reference resistors (2 x 50.5 um) and Mptail (6/0.3) are unchanged.

### Spread of f(0) by cause

One cause at a time was moved from tt at code 0 (search=0, `build/var` copies of the bench with extra corners: process ss or ff at 1.8 V and 27 C, passives high or low at tt, and tt with `--at vdd` or `--at temp`). The earlier figures are those of the trim deck with the first drawing's stage and load (Trim range at slow devices, 85 C and high resistors).

| Cause | Points | Earlier | Kept design (A2) |
|---|---|---|---|
| Process | ss / ff | 201.0 / 206.3 MHz (1.03 : 1) | 175.4 / 168.6 MHz (1.04 : 1) |
| Passives | high / low | 171.3 / 243.5 MHz (1.42 : 1) | 142.6 / 208.9 MHz (1.47 : 1) |
| Supply | 1.62 / 1.98 V | 197.5 / 198.0 MHz (1.00 : 1) | 169.4 / 163.9 MHz (1.03 : 1) |
| Temperature | -20 / 85 C | 202.3 / 198.3 MHz (1.02 : 1) | 168.1 / 170.3 MHz (1.01 : 1) |
| Mismatch, 5 samples, seed 1 | ss_hot | 3.8% sigma at tt (12.1 MHz, device by device) | 138.2 to 151.2 MHz (1.09 : 1), nominal 149.3 |
| Mismatch, 5 samples, seed 1 | ff_hot | | 200.8 to 220.5 MHz (1.10 : 1), nominal 216.0 |

The mismatch samples come from `signoff sim ... --samples 5 --seed 1` on the bench at code 0. The same samples are slow at both corners (sample 3 is 7.4% slow at ss_hot and 7.0% slow at ff_hot), so the tail bias moves f(0) by about 3.5% sigma, as it did before. At the four corners S is 216.0/144.7 = 1.49 (today's stage on the same bench: 1.52).

### Interval sigma by device group

The threshold of one device of stage 3 was shifted by three sigma of the kit's own mismatch term (a gate offset in a study copy of the stage, since the kit draws mismatch on the threshold only), and the twelve tap intervals were averaged over four periods at tt. A group's interval sigma is the root sum of squares of the interval shifts per sigma, over both devices of a stage for pairs and loads and halved in variance for the single tail and header. These are linear estimates of the ring's own tap intervals, without tap buffers and shifters.

| Group | Device, sigma of VT | Kept design, code 27, 251 MHz | A, code 50, 277 MHz | Header split per side (E), code 39, 303 MHz | Budget |
|---|---|---|---|---|---|
| Cross-coupled loads | 2/0.15 PMOS, 10.7 mV | 8.4 ps | 7.0 ps | 1.6 ps | 2.5 ps |
| Pairs | 3/0.15 NMOS, 8.3 mV | 1.6 ps | 1.5 ps | 2.1 ps | |
| Tails | 12/0.5 NMOS, 1.5 mV | 0.8 ps | 0.6 ps | 0.2 ps | |
| Headers | 24/0.3 PMOS, 2.2 mV (E: 12/0.3, 3.1 mV) | 3.6 ps | 3.0 ps | 3.3 ps | |
| Pairs, tails and headers | | 4.0 ps | 3.4 ps | 3.9 ps | 2 ps |

The kept stage misses both budgets, the loads by a factor of 3.4, which sizes alone would close only with about eleven times the loads' gate area (about 19 fF more gate on every tap). Only the split header brings the loads inside their share, and it costs the range (Attempts above). The headers' share needs longer headers rather than wider ones, since in strong inversion the current mismatch of a header goes as 1/(L sqrt(I)). A longer header loads ptail, and bias_start_ns is already 27.6 ns at ss_hot (below).

### Tap load

| Ring node load (per tap, tt, mid-swing) | Gate area | Capacitance |
|---|---|---|
| Next stage's pair gate (3/0.15, nf 2) | 0.45 um2 | 2.31 fF |
| Own load's gate (2/0.15) | 0.30 um2 | 1.89 fF |
| Own pair drain, own load drain | | 0.85 and 0.83 fF |
| Clamp, dummy and kick drains (0.42 um each) | | 0.6 fF |
| Tap buffer input (0.42/0.15 and 0.84/0.2) | 0.23 um2 | 1.27 fF |
| Devices | | 7.8 fF |
| Wiring budget, the coupling counted twice | | 3.6 fF |

The device figures are cgg and the drain junctions of the kit's models at 0.9 V (scratch op run at tt). The stage's gate area is 0.45 um2 per pair device, 0.30 um2 per load, 6 um2 per tail and 7.2 um2 per header.

The effective load of a tap, from the ring at code 25 and tt with 3 fF more on every ring node (245.5 against 216.4 MHz, f taken as 1/C), is about 22 fF including the wiring budget. The difference from the 11.4 fF above is the Miller share of the pair's gate-drain charge and of the cross-coupled load, whose gate sits on the complementary tap, and the gate charge outside mid-swing.

### Kept design on the budgeted load

| Corner or crossing | f(0) MHz | f(63) MHz | Code nearest 250 MHz | Largest step in the band (codes) | Step 62 to 63 |
|---|---|---|---|---|---|
| tt | 169.4 | 341.5 | 27 | 1.21% (24 to 29) | 0.61% |
| ss_cold | 144.7 | 270.1 | 48 | 0.69% (43 to 53) | 0.44% |
| ss_hot | 149.3 | 260.1 | 55 | 0.59% (49 to 61) | 0.46% |
| ff_hot | 216.0 | 418.8 | 9 | 1.52% (7 to 12) | 0.56% |
| ss_cold_rlow | 191.5 | 301.8 | 23 | 0.90% (19 to 27) | 0.28% |
| ss_hot_rlow | 201.9 | 299.1 | 22 | 0.79% (18 to 27) | 0.27% |
| ss_cold_hv | 144.7 | 270.1 | stopped after 7 codes | | 0.44% |
| ss_hot_hv | 149.3 | 260.1 | 55 | 0.59% (49 to 61) | 0.46% |
| ss_cold_hvdd | 142.4 | 323.6 | 36 | 1.29% (33 to 39) | 0.97% |
| ff_hot_lv | 214.2 | 362.0 | 12 | 1.23% (9 to 15) | 0.42% |
| ff_hot_lv_rhigh | 149.0 | 289.1 | 43 | 0.90% (39 to 47) | 0.63% |
| ff_hot_rhigh | 140.3 | 304.1 | 42 | 1.09% (39 to 45) | 0.81% |
| ff_cold | 202.4 | 452.6 | 11 | 1.94% (9 to 13) | 0.68% |
| ff_cold_lv | 200.9 | 374.7 | 14 | 1.49% (11 to 16) | 0.44% |

ss_cold_hv matched ss_cold within 0.003% at every code that it ran before it was stopped, since VDDH reaches only the shifters behind the tap buffers.

- The range bounds hold at the four corners and at every crossing: f(63) is 260.1 MHz at ss_hot and 270.1 MHz at ss_cold, and f(0) is at most 216.0 MHz (ff_hot), 202.4 MHz at ff_cold. The tt search ends at code 27.
- The step misses at the fast corners: 1.52% at ff_hot (codes 7 to 12) and 1.94% at ff_cold (codes 9 to 13), where the frequency rises 1.2 to 1.6 times as fast as the tail current. The pair fights the load that is still on, so f follows k (I - I0), as in the earlier resize. At ss_hot and ss_cold the band steps are 0.59% and 0.69%.
- The top of the range still compresses at ss_hot (0.46% from code 62 to 63 against a current step of 0.74%), less than today's stage (0.30%). The change of stage that the compression calls for, a header per load that sets the rising edge, was tried (E, E3, H, H2) and made the range worse, so no change of topology was adopted.
- S over corners, crossings and the ten samples is 220.5/138.2 = 1.60 (ff_hot sample 1 over ss_hot sample 3); without mismatch it is 216.0/140.3 = 1.54 (ff_hot over ff_hot_rhigh). The slowest point is ss_hot sample 3, whose span is 250.8/138.2 = 1.81, that is 1.14 S, so the quotient target is met. The window is off centre, though. f(63) at ss_hot in the five samples is 261.4, 258.9, 250.8, 257.1 and 254.6 MHz, so two samples miss 256 MHz, while the fastest f(0) leaves 10% below 244 MHz. More current does not re-centre it, because f(0) at the fast corners rises faster than f(63) at the slow ones (A to A2: 12% more current gave 17% at ff_hot's f(0) and 8.3% at ss_hot's f(63)), and a larger unit steepens the fast corners' step further.
- Wake (`signoff sim signoff/sictap.toml startup --schematic`, with the bench's taps now carrying the same wiring and shifters): latched_start_ns is 35.2 ns at ss_cold and 34.3 ns at ss_hot, and bias_start_ns 21.5 and 27.6 ns. CI's run on a clean clone of b856292 gave 33.4 ns (ss_cold) and 27.6 ns (ss_hot) on the old tap load. Both stay under 40 ns. The latched start is 1.8 ns later at ss_cold on the smaller tail current, and the reference, which is unchanged, settles later than the 20 ns that the wake budget gives the tail.
- power_mw at tt and code 25 is 1.35 mW (0.99 mW at ss_hot, 1.86 mW at ff_cold), against 0.8 mW. The reference and its mirrors draw a fixed current, about a fifth of the six tails' mirrored current at code 0. Charging twelve taps of 22 fF at 250 MHz takes about 0.12 mA of the 0.75 mA, so most of the ring's current flows while the pair fights the load that is still on.

The range needs a stage whose f(I) is neither superlinear at the fast corners nor flattened by a fixed charge, and a tail bias whose mismatch (about 3.5% sigma of f at a fixed code, a factor of 1.10 on S) is smaller. The loads' sigma budget needs the split header or an equivalent change of topology, because sizes alone cannot reach it.

## Buffered taps: mismatch, shifter timing and the pgate bench

Every ring node now drives one tap buffer, and every buffer output drives its shifter input (Minp or Minn, 2.5/0.15), one tap inverter and about 4 fF of metal 3 and 4. The buffer's first stage stays at 0.42/0.15 and 0.84/0.2, because the stage sizing counts on its gate load. The load on each buffer output is about 11 fF (about 4 fF of shifter gate, 2 fF of tap inverter, 4 fF of wire and the buffer's own drains, estimated from the device sizes).

The second stage was swept on a scratch deck, one buffer driven by a ring-like edge (0 to VDD in 150 ps) with that load (schematic):

| Second stage (NMOS/PMOS W) | Rise delay, tt | Fall delay, tt | Rise delay, ss_cold | Fall delay, ss_cold |
|---|---|---|---|---|
| 0.84/1.68 | 133.1 ps | 139.4 ps | 189.5 ps | 197.3 ps |
| 1.05/2.1 | 132.1 ps | 145.4 ps | 186.6 ps | 208.5 ps |
| 1.26/2.52 | 133.6 ps | 152.4 ps | 188.0 ps | 220.4 ps |
| 1.68/3.36 | 139.6 ps | 168.4 ps | 196.4 ps | 247.2 ps |

The rise, which starts P and Pb of every shifter, is flat from 0.84 to 1.26, so the second stage stays at 0.84/0.15 and 1.68/0.2. The tap inverter stays at the smallest size (0.42/0.15, 0.84/0.2) and delays tap1 by 65 ps at tt and 105 ps at ss_cold. In the ring (scratch deck of tail bias and ring at code 32, shifter inputs as gates, schematic) the buffer delays p1 by 137 ps rising and 153 ps falling at tt, and by 210 and 219 ps at ss_cold.

The buffers miss their share of the interval sigma by a factor of five. A scratch deck with twelve buffers, their tap inverters and wires and the six shifters, driven by ideal ring-like taps so that only the buffers and shifters draw mismatch, gave at tt (seed 7, 20 samples, sigma as in the per-group study above):

| Buffer (first stage, second stage) | One buffer's delay sigma | Interval sigma, buffers | Interval sigma, shifters |
|---|---|---|---|
| 0.42/0.84, 0.42/0.84 | 5.2 ps | 7.6 ps | 3.3 ps |
| 0.42/0.84, 0.63/1.26 | 5.1 ps | 7.3 ps | 2.6 ps |
| 0.42/0.84, 0.84/1.68 (kept) | 5.7 ps | 8.4 ps | 2.4 ps |
| 0.42/0.84, 2.1/4.2 | 7.5 ps | 10.7 ps | 2.1 ps |
| 0.84/1.68, 1.26/2.52 | 2.1 ps | 3.0 ps | 2.2 ps |
| 1.68/3.36, 1.68/3.36 | 1.1 ps | 1.6 ps | 2.1 ps |

With seed 11 and 40 samples, 0.63/1.26 and 0.84/1.68 gave 7.5 and 7.7 ps, so the second stage does not set the spread. The first stage does, because its threshold mismatch is read against the slow ring edge. The budget of 1.5 ps needs a first stage of about 1.68/0.15 and 3.36/0.2, which puts about four times the planned gate on every ring node, so the buffer's gate area has to enter the tap load before the stage's range is computed. The shifters, now driven full-swing, come to 2.1 to 2.6 ps against their 2.5 ps budget (3.6 ps from the ring nodes).

The full-swing input also moved the shifter's own timing. From the buffer output, P rises after 186 ps and Pb falls after 263 ps at tt, so Pb falls 77 ps after P where it fell about 105 ps after P from the ring node. In the wake bench at tt on the schematic (phasegen on the schematic), the ring at code 0 runs at 282.6 MHz, because the shifter inputs have left the ring nodes, so the search ends at code 0, every CG is about 253 ps wide against T/12 of 295 ps, and the bench counts 369 runts and no wake (wake_ns 999). wake_parked holds (0 gate faults). pulsegen_blk, whose phases now pass through tap buffers at 250 MHz, shows the same shift at tt (schematic): every width is 302.6 ps and s is -30.7 ps between collection gates, -34.3 ps at CG5-DG and -36.7 ps at DG-CG1, against 326 to 342 ps and a target of -3 ps before. The widths stay inside their row, with 10 ps to spare. en_h, now 1.13 ns after p1 falls, still gates every output (CG at most 0.006% and DG at least 99.99% of VDDH). The stage and bias resize must bring the schematic ring back to 250 MHz before widths and runts mean anything, and Mmidp has to be balanced again for the full-swing input.

pgate_blk now carries the six shifters on the buffer outputs and measures each en_h edge against the drain-gate window at the shifter outputs (after P5 rises and before Pb0 falls). Its first run named the shifter outputs P0 to P5, which SPICE took for the ring's p0 to p5, so the ring never started. The outputs are now shifted_p and shifted_n. The run (schematic) gives:

| Figure | tt | ss_cold |
|---|---|---|
| Ring at the end | 433.1 MHz | 337.1 MHz |
| Shortest margin of an en_h edge inside the window | 396.7 ps | 377.2 ps |
| p0 rising to P0 rising | 321.5 ps | 471.4 ps |
| en_h rise after tap1 falls, at wake | 622 ps | 1020 ps |
| en_h fall after tap1 falls, busy | 773 ps | 1106 ps |
| wake, busy, power-down, reset, VDD absent | all met | wake_enh_ok 0, busy_ok 0, others met |

At ss_cold the two en_h edges come 20 and 106 ps later than the bench's limit of 1 ns after tap1. The tap inverter gives tap1 a slower edge than the old 0.84/1.68 buffer stage did. Each edge still lands at least 377 ps inside the window at this ring frequency, and the window only widens at 250 MHz.

The startup bench with shifter-input gates on the buffer outputs gives latched_start_ns 20.5 and 29.0 ns, bias_start_ns 17.5 and 21.5 ns, reset_enh_v under 4 nV and reset_idd_ua 0.079 and 0.121 uA at tt and ss_cold (schematic).

The unpowered bench at ss_cold (schematic) keeps every collection gate at most 7.44% and DG at 100% of VDDH, with en_h at most 0.005% of VDDH while VDD is absent and 99.997% just before VDD is lost. The wake bench at ss_cold and the model and lvlshift_blk benches have not yet run on the buffered taps.

## Redrawn core: tap wiring and interval spread

The core was drawn again for the schematic in which the tap buffers drive the shifters and one tap inverter each (commit bcb9c03). The stage cell now runs from its input side to its output side: the tail and the header share a column at the input side, the pair and the cross-coupled loads follow, then one column for each small device with the first stages of the tap buffers last, and beyond the output stubs the enable inverter and the buffers' second stages. The outp and outn buses run between the n and p rows with the enable line between them. Every link leaves its stage on a metal 4 stub to its own metal 3 track under the core, with VSS shields on either side over the whole row, and runs straight to the next stage's gate riser. The lower row is the upper row turned by 180 degrees. The fold and the crossover are drawn to the straight links' length (13.78 um each, as drawn), with a metal 4 VSS strap between their risers; the fold's inner wire takes up its shortfall in a metal 4 jog. The core measures 143 by 79 um (11430 um2, signoff's figure), DRC is clean in both decks, LVS matches, and the planted fault kick_tie_missing is caught by LVS.

The budgets are not met. Wiring per ring node of the kept drawing with the tap buffer at its present size (commit 6290177), in fF, from the extracted netlist of `signoff run signoff/phasegen.toml --only drc,lvs,pex` by `tclsh scripts/tapload.tcl`:

| node | VSS | VDD | twin | own source, top | other taps | bias, enable, kick | buffers | shifters | other stages | total |
|---|---|---|---|---|---|---|---|---|---|---|
| tap_p0 | 5.99 | 0.59 | 1.30 | 1.00 | 0.40 | 1.75 | 0.41 | 0.00 | 0.35 | 11.79 |
| tap_p1 | 6.18 | 0.59 | 1.30 | 1.00 | 0.40 | 1.56 | 0.41 | 0.00 | 0.35 | 11.79 |
| tap_p2 | 5.32 | 0.61 | 1.33 | 1.00 | 0.39 | 1.57 | 0.41 | 0.00 | 0.35 | 10.99 |
| tap_p3 | 6.18 | 0.59 | 1.30 | 1.00 | 0.40 | 1.56 | 0.41 | 0.00 | 0.35 | 11.79 |
| tap_p4 | 6.18 | 0.59 | 1.30 | 1.00 | 0.40 | 1.56 | 0.41 | 0.00 | 0.35 | 11.79 |
| tap_p5 | 5.86 | 0.60 | 1.35 | 1.00 | 0.46 | 1.59 | 0.41 | 0.00 | 0.51 | 11.77 |
| tap_n0 | 5.36 | 0.88 | 1.30 | 0.95 | 0.40 | 1.99 | 0.65 | 0.00 | 0.51 | 12.04 |
| tap_n1 | 5.62 | 0.88 | 1.30 | 0.95 | 0.40 | 1.73 | 0.65 | 0.00 | 0.51 | 12.04 |
| tap_n2 | 5.73 | 0.88 | 1.33 | 0.95 | 0.39 | 1.72 | 0.66 | 0.00 | 0.51 | 12.20 |
| tap_n3 | 5.62 | 0.88 | 1.30 | 0.95 | 0.40 | 1.73 | 0.65 | 0.00 | 0.51 | 12.05 |
| tap_n4 | 5.62 | 0.88 | 1.30 | 0.95 | 0.40 | 1.73 | 0.65 | 0.00 | 0.51 | 12.04 |
| tap_n5 | 6.15 | 0.88 | 1.35 | 0.95 | 0.33 | 1.70 | 0.67 | 0.00 | 0.35 | 12.38 |

The first drawing carried 9.7 to 10.5 fF per tap, 1.3 fF of it to the complementary tap, against a budget of 3 fF and 0.3 fF. Most of the 11 to 12.5 fF comes from three places:
- The shields sit 0.35 um from each track on metal 3, which is thick, and VSS takes 5.4 to 6.2 fF of every tap's total.
- The outp and outn buses run side by side for about 12 um. With the enable line between them, Magic's extraction of the stage cell alone gives 1.25 fF between them and 1.2 to 1.5 fF from each to the enable line. With either bus removed the coupling between them falls to 0.15 fF.
- Each node spans a full stage pitch (27.03 um) of bus and link, because the small devices and the buffers' second stages sit in line with the pair.

Interval spread, phasegen bench on the extracted core (`signoff sim signoff/phasegen.toml phasegen --corner X` on this drawing, runs outside CI), beside the first drawing's figures:

| Corner | First drawing (ps) | Redrawn core (ps) | Ring at code 0 (MHz) |
|---|---|---|---|
| tt | 44 | 18.47 | 151.1 |
| ss_cold | 58.1 | 19.51 | 127.6 |
| ss_hot | 47.8 | 18.36 | 124.5 |
| ff_hot | 26.3 | 12.59 | 188.2 |

The row misses its 6 ps everywhere. Two patterns remain in the intervals at tt. The intervals that end on a p tap are 8 to 10 ps longer than those that end on an n tap (for example 555.1 ps from p0 to p1 against 547.0 ps from n0 to n1), because the p and n nodes of a stage are not drawn alike. The two intervals into stage 5, which drives the crossover, are 5 to 6 ps longer again (561.8 and 550.9 ps).

Steps and variants measured the same way (tt unless stated):
- The old stage cell with the lower row turned, the shifters on the buffer outputs and the tap inverters added (commit cf83a43) gave 58.8 ps at tt and 78.3 ps at ss_cold, with 7.5 to 8.3 fF per tap and 0.65 to 1.46 fF to the complementary tap. Turning the old cell does not help, because its inputs and outputs sit in the middle of the cell and every link passes over the complementary half.
- The redrawn core with the fold's risers 0.9 um apart and no strap between them gave 21.9 ps (27.9 ps at ss_cold). Moving the risers 2.0 um apart with the VSS strap brought the intervals into stage 2, which drives the fold, in line with the others (554.6 ps from p1 to p2), while those into stage 5 stayed long.
- Moving the outn bus over the p row and the enable line to the top of the cell cut the p taps to 9.6 to 10.4 fF, but the n taps kept 11.8 to 12.2 fF, and the spread rose to 22.3 ps with the sign of the p/n pattern reversed (n-ending intervals 11 ps longer). Not kept.
- Moving only the enable line to the top left both buses side by side. The complementary coupling rose to 1.90 fF and the spread to 21.2 ps (23.3 ps at ss_cold). Not kept.
- Swapping the two tracks, so that the p link runs above the n link, gave 11.6 to 11.9 fF on the p taps and 11.7 to 12.5 fF on the n taps, and 19.6 ps (22.3 ps at ss_cold). The p/n pattern stayed at about 8 ps. Not kept.

Two things are left. The p and n nodes of a stage need the same wiring, which the cell can give only if its two halves are drawn alike, for example with the small devices of each output beside its own pair device and the two buses apart. The wiring must then fall by a factor of about four, which needs a narrower stage pitch (small devices stacked in the rows rather than in line) and shields set further from the tracks or on a thinner metal.

## Redrawn core, second pass: mirrored stage halves, not kept

A second pass drew the stage cell as two half stages, the n half mirrored over the p half about the cell's centre line (commit f569b17). Each half holds one output with everything that hangs on it: the pair device that pulls it down, its load, its clamp or dummy, its kick device and its tap buffer, with half of the tail at the outer edge and half of the header beside the load. The small devices stand in three columns beside the pair, so the stage pitch is 14.59 um (27.03 um before) and the cell is 28.9 um tall. Only the source and top nodes and the load gate crossing pass between the halves. The crossing is two metal 4 bars 0.9 um apart across the VDD rail, and the lower bar carries a stub so that both wires have one length. Each half's link leaves on its own side of the stage, on metal 4 between VSS shields 1.3 um away on metal 4. Odd stages are flipped about their centre line, so the p half of one stage and the n half of the next face the same channel and no link changes side. The buffers' second stages sit in two columns at the output end (the n half's enable inverter takes the p half's spare column), and their outputs leave the row on metal 3 and reach the shifters, now at their own 22 um pitch, through the gap on metal 4. Every tap wire is brought to 48.42 um. The core measures 85.6 by 116.2 um (9977 um2, signoff's figure). DRC is clean in both decks, LVS matches the current schematic (tap buffer at 0.84/1.68 and 1.26/2.52 um), and LVS catches the planted fault kick_tie_missing.

The straight links are 7.79 um long, but the two row ends cannot be drawn to that length. With the links of a stage on opposite sides of it, the fold must join the upper row's outer channel to the lower row's outer channel, two cell heights apart, and the crossover must join an outer channel of one row to the inner channel of the other. As drawn, the fold's two wires are 11.99 um (p2) and 64.79 um (n2), and the crossover's are 37.49 um (p5) and 39.29 um (n5). With one crossing in the loop, one row end always nests its pair, whichever stages are flipped.

Wiring per ring node, from build/extracted/phasegen.spice (`signoff extract signoff/phasegen.toml phasegen`, then `tclsh scripts/tapload.tcl`):

| Node | VSS | VDD | Twin | Own source and top | Other taps | Bias and enable | Buffers | Other | Total (fF) |
|---|---|---|---|---|---|---|---|---|---|
| tap_p0 | 3.98 | 1.29 | 0.78 | 1.34 | 0.36 | 1.01 | 0.50 | 0.52 | 9.77 |
| tap_p1 | 3.93 | 1.30 | 0.78 | 1.34 | 0.35 | 1.01 | 0.78 | 0.46 | 9.95 |
| tap_p2 | 4.54 | 1.30 | 1.08 | 1.34 | 0.35 | 1.01 | 0.50 | 0.46 | 10.57 |
| tap_p3 | 3.94 | 1.30 | 0.78 | 1.34 | 0.35 | 1.01 | 0.78 | 0.46 | 9.96 |
| tap_p4 | 3.97 | 1.29 | 0.78 | 1.34 | 0.36 | 1.01 | 0.50 | 0.52 | 9.77 |
| tap_p5 | 5.71 | 2.12 | 1.15 | 1.34 | 0.34 | 1.36 | 1.70 | 0.46 | 14.18 |
| tap_n0 | 3.89 | 1.27 | 0.78 | 1.50 | 0.35 | 0.89 | 0.74 | 0.46 | 9.90 |
| tap_n1 | 4.05 | 1.28 | 0.78 | 1.50 | 0.36 | 0.87 | 0.39 | 0.51 | 9.74 |
| tap_n2 | 7.40 | 2.99 | 1.08 | 1.50 | 0.35 | 1.58 | 1.20 | 1.22 | 17.31 |
| tap_n3 | 4.05 | 1.28 | 0.78 | 1.50 | 0.36 | 0.87 | 0.39 | 0.51 | 9.75 |
| tap_n4 | 3.93 | 1.27 | 0.78 | 1.50 | 0.35 | 0.86 | 0.75 | 0.46 | 9.90 |
| tap_n5 | 6.10 | 2.03 | 1.15 | 1.50 | 0.36 | 1.22 | 0.39 | 1.22 | 13.97 |

The shifter column of the table is zero on every node and is left out. The eight nodes on straight links carry 9.7 to 10.0 fF, p and n within 0.2 fF of each other, against 11 to 12.5 fF in the first pass and a budget of 3 fF. The twin coupling fell from 1.33 to 0.78 fF (budget 0.3 fF), most of it in the load gate crossing. VSS still takes about 4 fF of a straight node, although the link itself is short and its shields are 1.3 um away, so most of it sits inside the half stage (the 6.3 um metal 2 bus between the pair and the output stub, the 4.25 um metal 3 stub down to the track, the gate riser and the drain strips). The four row-end nodes carry 10.6 to 17.3 fF.

Interval spread, phasegen bench on the extracted core (`signoff sim signoff/phasegen.toml phasegen --corner X --out build/run_mirror_X`):

| Corner | Ring spread (ps) | Buffered spread (ps) | Ring at code 0 (MHz) |
|---|---|---|---|
| tt | 156.84 | 168.59 | 111.05 |
| ss_cold | 161.06 | 182.17 | 98.42 |
| ss_hot | not measured | not measured | 96.38 |
| ff_hot | 138.35 | 143.43 | 136.35 |

At ss_hot the first edge of p0 after 40 ns falls at 48.8 ns and the fourth period ends after the bench's 86 ns, so the bench finds no spread. This counts as a failure.

The long intervals are exactly those that end on the row-end nodes: at tt, p1 to p2 is 809.8 ps, p4 to p5 859.0 ps, n1 to n2 820.1 ps and n4 to n5 807.7 ps, against 702 to 732 ps for the others. The straight-link intervals alone still spread by about 30 ps, because the stage after a heavy node also starts late.

The second pass is not kept: its row-end intervals are about 100 ps long, far beyond the first pass. Two things are left. The row ends need links of the straight links' length, which a stage with its links on opposite sides cannot give in a two-row fold unless the cell is about as tall as the pitch is long. The choice is between that rule and the mirrored halves, or a floorplan without a fold. Inside the half stage the wiring must still fall by a factor of three, mainly on the bus, the output stub and the load gate crossing.

## Range re-centred on the drawn tap load

The kept drawing carries about 12 fF of wiring on every ring node against the 3 fF for which the ntail diode was set to 3.75 um, and the larger tap buffer adds about 1.4 fF of gate. With 3.75 um the ring ran at 72.6 MHz at code 0 and tt, and at ss_hot it did not start at code 0 (trim bench, extracted phasegen). The diode was scaled again, trim bench on the extracted core (`signoff sim signoff/sictap.toml trim --corner X`, runs outside CI):

| Mntail | tt f(0), f(63) | ss_hot f(0), f(63) | ss_cold f(63) | ff_hot f(0), step at the searched code |
|---|---|---|---|---|
| 2.75 um | 159.4, 260.1 MHz | 129.7, 185.4 MHz | 191.3 MHz | 196.0 MHz, 0.91% |
| 2.5 um | 175.5, 270.7 MHz | 140.3, 191.5 MHz | | 215.8 MHz, 1.00% |
| 2.25 um, kept | 193.4, 281.1 MHz | 151.1, 197.5 MHz | 201.5 MHz | 238.0 MHz, 1.12% |

- 2.25 um puts the tt search at code 31 (CI's run on a clean clone of 23e5c4b) and keeps f(0) at ff_hot under 244 MHz. More current would push f(0) at ff_hot past 244 MHz while f(63) at ss_hot gains little, because the stage saturates there (0.2% from code 62 to 63).
- At the searched frequency the ring's current is set by the frequency, so active power barely moves with the diode: 9.75 mW at tt with 2.25 um and 9.77 mW with 2.5 um (pulses bench, extracted phasegen, outside CI).
- The slow corners stay at code 63 and 197.5 MHz (ss_hot) and 201.5 MHz (ss_cold), against 186.5 and 191.5 MHz on the first drawing. The range needs the wiring budget, not more current.
- At code 0 the kept drawing's intervals spread by 8.9 ps at tt, 10.6 at ss_cold, 10.4 at ss_hot and 6.2 at ff_hot on the ring nodes, and by 10.7, 13.0, 13.4 and 8.3 ps on the buffered taps (phasegen bench, extracted, outside CI). The spread follows the period, so the figures at 110 and 151 MHz above are larger.

## Shifter balance on the buffered taps

The pulse widths that pulsegen_blk gave on the buffered taps (302.6 ps, s of -30.7 ps at tt, schematic) come from a shifter without the drawn mid node. We ran the same bench with a scratch copy of the shifter that carries 2.8 fF from mid to VSS, the wiring of the drawn mid node, and the pulses were wide instead of narrow: 339.9 ps with s of +6.6 ps between collection gates, +2.9 ps at CG5-DG and -8.4 ps at DG-CG1 (pulsegen_blk, tt, schematic with the mid lump). The 2.8 fF moves s by 37 ps at tt and by 63 ps at ss_hot, because mid is charged by a 1.5 um thick-oxide PMOS from the slow fall of latch_n. The schematic alone therefore no longer predicts the drawn shifter's pulse width, and the balance below is judged with the lump.

Each device of the Pb and P paths was moved on its own (pulsegen_blk, schematic with the mid lump, s between collection gates):

| Change from the first sizing | s at tt | s at ss_cold | s at ss_hot | s at ff_hot |
|---|---|---|---|---|
| none, kept (Mmidp 1.5, Mmidn 0.55, Moutnn 2.55, Moutnp 1.5, Moutpp 3.6) | +6.6 ps | +7.4 ps | -10.0 ps | +8.5 ps |
| Mmidp 2.0 | -25.2 ps | -31.0 ps | -63.2 ps | |
| Mmidp 1.65 | -4.3 ps | -5.9 ps | -28.1 ps | -0.9 ps |
| Mmidn 0.42 | +4.8 ps | +5.5 ps | -13.5 ps | |
| Moutnp 1.2 | -1.1 ps | -1.3 ps | -24.0 ps | |
| Moutnn 3.0 | 0.0 ps | +1.4 ps | -19.1 ps | |
| Moutnn 3.2 | -2.0 ps | -0.6 ps | -22.2 ps | -0.9 ps |
| Moutpp 4.2 | +24.2 ps | +29.9 ps | +20.2 ps | |
| Moutpp 4.2, Moutnn 4.4 | +11.0 ps | +19.3 ps | +2.3 ps | +3.6 ps |

Every change that makes Pb fall earlier also widens the gap between ss_cold and ss_hot, by 0.45 to 0.9 ps per ps of s at tt, and the first sizing already puts tt 8 ps above the middle of the slow corners. Only a wider Moutpp moves tt down against the slow corners, but it raises s by about 29 ps per um, and the Moutnn of 4.4 um that brings it back left DG-CG1 at +29.7 ps at ss_hot. So s at tt and the centring between ss_cold and ss_hot cannot both be met with the shifter's output devices. The first sizing is kept. With the mid lump it holds s between -10.0 and +8.5 ps at the four corners, which leaves every width within about 10 ps of T/12 and every overlap under 9 ps, while Moutnn at 3.2 um, which brings tt to -2.0 ps, pushes ss_hot to -22.2 ps and its widths to 311 ps, nearer the row's 293 ps. Moutnn at 3.2 um at the four corners, for the record (pulsegen_blk; the schematic alone, then with the mid lump):

| Corner | Widths, schematic | s CG pairs, CG5-DG, DG-CG1, schematic | Widths, mid lump | s CG pairs, CG5-DG, DG-CG1, mid lump |
|---|---|---|---|---|
| tt | 296.2 ps | -37.1, -40.8, -38.9 ps | 331.3 ps | -2.0, -5.7, -12.9 ps |
| ss_cold | 288.9 to 289.0 ps | -44.4, -46.5, -42.8 ps | 332.7 to 332.8 ps | -0.6, -2.6, -11.1 ps |
| ss_hot | 251.6 ps | -81.7, -83.5, -19.9 ps | 311.1 ps | -22.2, -22.2, +3.0 ps |
| ff_hot | 302.0 ps | -31.3, -34.7, -33.8 ps | 332.4 to 332.5 ps | -0.9, -4.3, -10.8 ps |

On the schematic alone the widths fall well below T/12 at every corner, so a schematic run of pulsegen_blk or of the macro reads short pulses that the drawn core does not have.

Under mismatch (pulsegen_blk, tt, schematic, 10 samples, seed 1) the rms deviation of the five widths from their mean is 3.55 ps with the first sizing and 3.62 ps with Moutnn at 3.2 um, and the worst spread of five widths is 15.2 and 15.0 ps. This figure holds the tap buffers, the combiners and the drivers as well as the shifters, so it does not split out the shifters' share against their 2.5 ps budget. It lies above the 3.1 ps that the three groups' budgets give together.

## CI cost of the redrawn core

CI's run on a clean clone of 23e5c4b took 3500 s and 373.4 CPU-minutes, against 1608 s and 180.4 CPU-minutes on b856292 and the project's budget of 200 CPU-minutes. The extracted phasegen holds 456 devices and 821 capacitors against 320 and 687, because the kept drawing splits the tail and the header into 6 and 8 fingers and adds the twelve tap inverters, and the trim bench at tt alone took 3.6 minutes on an idle machine. Two benches of the working tree also shared the machine during the first 20 minutes of that run, so part of the figure is contention. The wake bench is the longest single run (22.5 minutes at ss_hot). Drawing the tail and the header with the schematic's finger counts and sizing the wake record for the budget are the next steps; no change was made after that run.

## Drain gate behind P5's fall at a low gate supply

With VDDH at 3.0 V and VDD high or hot, DG overlapped CG1 on the drawn macro. The pulses bench on a1b69cb (`signoff sim signoff/sictap.toml pulses --corner C --at ... --samples 0`, extracted phasegen, outside CI) gave these DG-CG1 overlaps against 30 ps, with every other pair under 10 ps and the sequence right in every period:

| Devices and passives | VDD | VDDH | Temperature | Searched code | DG-CG1 overlap |
|---|---|---|---|---|---|
| tt | 1.8 V | 3.0 V | 85 C | 40 | 56.4 ps |
| tt | 1.98 V | 3.0 V | 85 C | 26 | 82.6 ps |
| ss, high | 1.98 V | 3.0 V | 85 C | 54 | 129.1 ps |
| ff, low | 1.98 V | 3.0 V | 85 C | 4 | 47.7 ps |

The wake bench at the tt and ss points found no period in specification (wake_ns 999). DG is OR(Pb0, P5), so it falls only once both are low. Pb0 falls with the fast fall of latch_n in shifter 0. P5 falls with the rise of latch_n in shifter 5, which waits for Minn to pull latch_p down against Mloadp and then for the 1.5 um Mloadn to charge latch_n. A high VDD speeds the thin-oxide pull-downs, and so every fast edge, while a low VDDH and heat slow the thick-oxide pull-up, so P5's fall came after Pb0's. The four sign-off corners pair VDDH 3.0 V only with VDD 1.62 V and slow devices, and at ss_hot the ring stops at 197.5 MHz, whose longer period hides the same lag: the copy of pulsegen_blk below, at 250 MHz with the drawn shifter, gives 53.1 ps there.

Each attempt was run on a scratch copy of pulsegen_blk whose shifters are the first sizing's lvlshift cell extracted alone from the layout, with the resized or added devices as schematic devices without wiring, and phases at 250 MHz. The figures are the worst DG-CG1 s (negative is a gap) over tt, ss_cold, ss_hot, ff_hot and the four points above, or over tt, ss_hot and the tt and ss points at 1.98 V where marked, and the VDDH power of the six shifters at tt.

| Shifter | Worst DG-CG1 s | Shifter power at tt |
|---|---|---|
| first sizing | +131.8 ps | 2.784 mW |
| Mloadn and Mloadp 2.5 um | +1.7 ps | 3.138 mW |
| Mloadn and Mloadp 3.5 um | -12.6 ps | 3.682 mW |
| Mloadn 3.0 um | -12.7 ps | 3.250 mW |
| Mloadn 2.0 um, Mloadp 3.0 um | +83.0 ps | 3.232 mW |
| assist pair 2.0/2.0 um | +9.8 ps | 2.860 mW |
| assist pair 2.0/2.0 um, Moutnn 3.0 um (kept) | +4.5 ps | 2.884 mW |
| assist pair 1.5/1.5 um, Moutnn 2.8 um | +13.2 ps (four points) | 2.841 mW |
| assist pair, Mloadn 1.0 um | +40.1 ps (four points) | 2.773 mW |
| assist pair 2.5/2.5 um, Mloadn a 0.42 um keeper, Mloadp cut off by P beside a 0.42 um keeper (drawn pair's cell) | +118.5 ps (four points) | 2.891 mW |

Wider loads fix the lag but fight Minp and Minn on every fast edge, and that crowbar costs 0.35 to 0.9 mW. The kept fix is an assist pair on latch_n: Massist, gated by latch_p, in series with Mcutoff, gated by Pb. It conducts only while latch_p is low and Pb is still low, which is the rise of latch_n, and Pb has turned it off long before the next fast fall. Its gate on Pb slowed the Pb fall by about 5 ps, which Moutnn at 3.0 um restores. Mloadn stays at 1.5 um, because it still carries most of the rise, and a weaker Mloadn brings the lag back.

The first drawing of the pair put Massist beside outn and ran latch_p to it on 6.5 um of metal 2. It added 1.6 fF to latch_p and the six shifters took 3.028 mW at tt. Massist now sits against the latch_p line, which reaches its gate on a 1 um stub. Against the first sizing, the extracted cell carries 0.7 fF more on latch_p, 1.5 fF on latch_n, 0.9 fF on outn and 1.5 fF on the assist node, and the six shifters take 2.985 mW at tt. In lvlshift_blk (schematic) the delay from the input to P's fall drops from 518.7 to 414.5 ps at tt, while P's rise moves from 250.4 to 256.2 ps.

On the macro with the drawn pair (pulses and wake benches, extracted phasegen, `signoff sim` outside CI on the design of 797eac7), DG-CG1 is 0 ps at both tt points, 5.3 ps at ss with VDD 1.98 V and 0 ps at ff with VDD 1.98 V, and the wake there takes 31.56, 29.52, 30.19 and 29.17 ns. CI's run on a clean clone of 797eac7 holds these points as rows and gives the same figures. At the four corners the worst overlap is 9.4 ps (ss_cold), the tt widths are 334.6 to 341.1 ps and the ff_hot widths 340.0 to 346.9 ps. Active power at tt rose from 9.748 to 9.937 mW, 1.740 mW from VDD and 8.197 mW from VDDH, which leaves 0.06 mW under the specification's 10 mW. Every crossing of the supply and temperature ends is in doc/crossings.md.

## Frequency at typical devices and VDD 1.62 V, and the step at ff_cold, on the drawn core

The pulses bench on the drawn core at all 24 crossings of the supply and temperature ends (extracted phasegen, design of 797eac7, `signoff sim` outside CI, doc/crossings.md) was run for the drain-gate handoff, and it also showed two range misses off the four corners. With typical devices at VDD 1.62 V, at VDDH 3.0 and 3.6 V alike, the search ends at code 63 with 238.9 MHz at -20 C and 231.7 MHz at 85 C, below 243.75 MHz. Code 63 also runs the ring under 250 MHz at 27 C there, a temperature that is not one of the 24 points. The frequency and code-63 range rows therefore fail there as at ss_cold and ss_hot. With fast devices at VDD 1.98 V, VDDH 3.6 V and -20 C (passives low) the search ends at code 0 (248.4 MHz), where the step from code 0 to 1 is over 1.5%, so the trim step row fails at ff_cold on the drawn core as it did on the schematic (1.77%).

The cause is the one of the slow corners: each drawn ring node carries about 12 fF of wiring against the 3 fF that the range was sized for, and more current would push f(0) at ff_hot past 244 MHz (range re-centred on the drawn tap load, above). The widths and every handoff hold at these points. No design change is made for them; the freq, trim_range_high and crossings entries of signoff/pending name these points.

## Trim logic outside the active-power budget

The active-power row counts sictap_core alone, with 5 fF on ring_clk standing for the logic, so the logic's own power was never in the budget. Its divide-by-16 prescaler and Gray counter ran on ring_clk whenever rst_n was high, and its search registers and count synchronisers were clocked by clk_ref whenever en was high, although outside a search they only reloaded their own values. The kit-cell netlist of the logic, idle with ring_clk at the searched rate, drew 0.199 mW at tt, and the macro took 10.136 mW against the specification's 10 mW (pulses bench with the logic's run, logic of 1aded14, `signoff sim` outside CI). The drain-gate repair's assist pair had taken 0.19 mW of the 0.25 mW that the core had left.

The counter's clock now passes a kit clock gate that opens only during a search. The request is a flop in the clk_ref domain and passes two ring_clk flops before the gate's latch. A second gate stops the search registers and the count synchronisers while the search is idle, and opens on the edge that starts a search. The logic then draws 0.024 mW and the macro 9.912 mW (same bench, `signoff sim` outside CI). The core takes 9.888 mW there, because the tt search now ends at code 30 (249.2 MHz) instead of 31. The counter now starts with the search, so a window's count can fall one step apart from before, and codes 30 and 31 lie within that step of 250 MHz. phasegen is not touched, so its layout and extraction stay as they were. CI's run on a clean clone of a379221 gave the same power figures, and every row that held before still holds.

The first cut failed the flow's setup check at the slow corner by 0.018 ns. The path was the prescaler's terminal count into the count registers' load enable at 400 MHz, which the gate's insertion delay had lengthened. The terminal count is now registered one cycle early, and the flow bench gives 0.231 ns of setup slack and 0.096 ns of hold slack (`signoff sim` outside CI).

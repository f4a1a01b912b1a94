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

## Redrawn core: tap wiring and interval spread

The core was drawn again for the schematic in which the tap buffers drive the shifters and one tap inverter each (commit bcb9c03). The stage cell now runs from its input side to its output side: the tail and the header share a column at the input side, the pair and the cross-coupled loads follow, then one column for each small device with the first stages of the tap buffers last, and beyond the output stubs the enable inverter and the buffers' second stages. The outp and outn buses run between the n and p rows with the enable line between them. Every link leaves its stage on a metal 4 stub to its own metal 3 track under the core, with VSS shields on either side over the whole row, and runs straight to the next stage's gate riser. The lower row is the upper row turned by 180 degrees. The fold and the crossover are drawn to the straight links' length (13.78 um each, as drawn), with a metal 4 VSS strap between their risers; the fold's inner wire takes up its shortfall in a metal 4 jog. The core measures 143 by 79 um (11430 um2, signoff's figure), DRC is clean in both decks, LVS matches, and the planted fault kick_tie_missing is caught by LVS.

The budgets are not met. Wiring per ring node, summed from build/extracted/phasegen.spice by scripts/tapcap.tcl (source and top nodes are those of the driving and the driven stage):

| Tap | VSS | VDD | Complementary tap | Source and top nodes | Other taps | Other nets | Total (fF) |
|---|---|---|---|---|---|---|---|
| tap_p0 | 6.03 | 0.58 | 1.33 | 1.34 | 0.40 | 2.17 | 11.86 |
| tap_p1 | 6.23 | 0.58 | 1.33 | 1.34 | 0.40 | 1.98 | 11.86 |
| tap_p2 | 5.38 | 0.59 | 1.37 | 1.35 | 0.39 | 1.99 | 11.07 |
| tap_p3 | 6.23 | 0.58 | 1.33 | 1.34 | 0.40 | 1.98 | 11.86 |
| tap_p4 | 6.23 | 0.58 | 1.33 | 1.34 | 0.40 | 1.98 | 11.86 |
| tap_p5 | 5.91 | 0.58 | 1.39 | 1.51 | 0.46 | 2.00 | 11.85 |
| tap_n0 | 5.39 | 0.87 | 1.33 | 1.46 | 0.40 | 2.70 | 12.15 |
| tap_n1 | 5.65 | 0.87 | 1.33 | 1.46 | 0.40 | 2.44 | 12.15 |
| tap_n2 | 5.76 | 0.87 | 1.37 | 1.46 | 0.39 | 2.44 | 12.30 |
| tap_n3 | 5.65 | 0.87 | 1.33 | 1.46 | 0.40 | 2.44 | 12.15 |
| tap_n4 | 5.65 | 0.87 | 1.33 | 1.46 | 0.40 | 2.44 | 12.15 |
| tap_n5 | 6.18 | 0.87 | 1.39 | 1.30 | 0.33 | 2.42 | 12.49 |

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

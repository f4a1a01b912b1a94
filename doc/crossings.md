# Crossings

Before the corners count as closed, each block's shortest bench is run once at the points that the operating ranges allow off the sign-off corners. The crossing corners are defined in benches/blocks.toml, and every figure below is from the schematic with the estimated wire loads that it carried before phasegen was drawn, run with `signoff sim benches/blocks.toml BENCH --corner NAME --samples 0`. Only the pulses bench has been run again on the drawn core, at every crossing of the supply and temperature ends (the last section). The other benches have not.

| Corner | Process | VDD | VDDH | Temperature | Passives |
|---|---|---|---|---|---|
| ss_cold_rlow | ss | 1.62 V | 3.0 V | -20 C | low |
| ss_hot_rlow | ss | 1.62 V | 3.0 V | 85 C | low |
| ss_cold_hv | ss | 1.62 V | 3.6 V | -20 C | high |
| ss_hot_hv | ss | 1.62 V | 3.6 V | 85 C | high |
| ss_cold_hvdd | ss | 1.98 V | 3.0 V | -20 C | high |
| ff_hot_lv | ff | 1.62 V | 3.0 V | 85 C | low |
| ff_hot_lv_rhigh | ff | 1.62 V | 3.0 V | 85 C | high |
| ff_hot_rhigh | ff | 1.98 V | 3.6 V | 85 C | high |
| ff_cold | ff | 1.98 V | 3.6 V | -20 C | low |
| ff_cold_lv | ff | 1.62 V | 3.0 V | -20 C | low |

## Trim range (trim bench: ring, shifters and tail bias, RTL search)

The search and the figures at its code, with the ring and the reference as committed in ddf2570 (Msense W=0.42 L=0.5, Rref units L=50.5). Run folders were build/tailbias_work/trim_CORNER.

| Corner | Code | Frequency (MHz) | Step (%) | f(0) (MHz) | f(63) (MHz) |
|---|---|---|---|---|---|
| ss_cold_rlow | 23 | 249.06 | 0.452 | 212.51 | 277.36 |
| ss_hot_rlow | 27 | 250.19 | 0.385 | 214.01 | 274.37 |
| ss_cold_hv | 49 | 250.15 | 0.339 | 174.31 | 260.39 |
| ss_hot_hv | 61 | 250.37 | 0.285 | 171.83 | 251.76 |
| ss_cold_hvdd | 22 | 250.17 | 1.178 | 183.62 | 344.34 |
| ff_hot_lv | 6 | 249.98 | 1.026 | 234.20 | 339.61 |
| ff_hot_lv_rhigh | 35 | 250.02 | 0.740 | 174.33 | 293.29 |
| ff_hot_rhigh | 29 | 249.02 | 1.032 | 171.76 | 327.19 |
| ff_cold | 0 | 249.20 | 1.765 | 249.20 | 457.62 |
| ff_cold_lv | 5 | 249.41 | 1.279 | 233.18 | 353.38 |

Every searched frequency lies inside 243.75 to 256.25 MHz and every range row holds. ff_cold misses the step row: fast devices at -20 C and 1.98 V put 250 MHz at code 0, where one code is 1.77%. The case is listed in signoff/pending (crossings). ss_hot_hv, like ss_hot, reaches only 251.8 MHz at code 63, because the ring runs out of headroom at 1.62 V and 85 C.

## Pulse generation (pulsegen_blk: shifters, combiners and drivers from ideal-timed phases)

Run folders were build/pulsegen_work/fin2_CORNER, on the cells as committed in ddf2570. s is the overlap of a pair (negative is a dead time). The gating case drops en_h at the latest instant pgate gives and checks that every CG stays under 10% and DG over 90% of VDDH. The passives do not enter this bench, so the rlow and rhigh rows repeat their pairs.

| Corner | Widths (ps) | Worst overlap (ps) | Worst dead time (ps) | Gating |
|---|---|---|---|---|
| ss_cold_rlow | 341.4 to 341.5 | 8.2 | 6.7 | held |
| ss_hot_rlow | 326.1 to 326.2 | 7.8 | 7.2 | held |
| ss_cold_hv | 348.3 to 348.4 | 15.1 | 10.7 | held |
| ss_hot_hv | 339.5 to 339.6 | 6.3 | 12.9 | held |
| ss_cold_hvdd | 342.2 to 342.3 | 8.9 | 0 | held |
| ff_hot_lv | 326.7 | 0 | 8.4 | held |
| ff_hot_lv_rhigh | 326.7 | 0 | 8.4 | held |
| ff_hot_rhigh | 341.8 to 341.9 | 8.5 | 6.4 | held |
| ff_cold | 350.4 | 17.1 | 5.4 | held |
| ff_cold_lv | 339.6 | 6.3 | 11.8 | held |

## Power gate (pgate_blk and the unpowered bench)

The unpowered bench holds the whole sictap_core with VDDH ramping while VDD is absent, VDD ramping under reset, and VDD lost while the gates pulse. Run folders were build/main_work/x_blocks/spec/unpowered/CORNER. en_h is in percent of VDDH once VDDH is up, the collection gates throughout.

| Corner | en_h highest (%) | CG highest (%) | DG lowest (%) | en_h before VDD is lost (%) |
|---|---|---|---|---|
| ss_cold_rlow | 0.005 | 7.53 | 100 | 99.9 |
| ss_hot_rlow | 0.007 | 6.99 | 100 | 100 |
| ss_cold_hv | 0.004 | 6.43 | 100 | 100 |
| ss_hot_hv | 0.005 | 5.98 | 100 | 100 |
| ss_cold_hvdd | 0.005 | 7.53 | 100 | 100 |
| ff_hot_lv | 0.005 | 6.25 | 100 | 100 |
| ff_hot_lv_rhigh | 0.005 | 6.25 | 100 | 100 |
| ff_hot_rhigh | 0.003 | 5.39 | 100 | 100 |
| ff_cold | 0.004 | 5.69 | 100 | 100 |
| ff_cold_lv | 0.004 | 6.67 | 100 | 100 |

pgate_blk holds pgate with the ring and tail bias at code 32 and a light load on en_h. It times en_h against the tap1 (p1) falling edge that switches it. Run folders were build/main_work/x_blocks/spec/pgate_blk/CORNER.

| Corner | en to en_h (ns) | en_h rise after p1 (ps) | en_h fall after p1 (ps) | Kick (ps) | Power-down, reset, VDD absent |
|---|---|---|---|---|---|
| ss_cold_rlow | 33.1 | 993 | 1079 | 379 | held |
| ss_hot_rlow | 32.7 | 919 | 1114 | 403 | held |
| ss_cold_hv | 35.0 | 1040 | 1022 | 379 | held |
| ss_hot_hv | 34.7 | 958 | 1048 | 403 | held |
| ss_cold_hvdd | 24.3 | 598 | 807 | 248 | held |
| ff_hot_lv | 26.3 | 641 | 790 | 450 | held |
| ff_hot_lv_rhigh | 29.0 | 641 | 790 | 450 | held |
| ff_hot_rhigh | 22.3 | 473 | 623 | 306 | held |
| ff_cold | 18.8 | 454 | 560 | 285 | held |
| ff_cold_lv | 26.4 | 659 | 743 | 465 | held |

The block bench's own margin asks for en_h within 1 ns of its p1 edge. It is missed by up to 114 ps at the slow crossings, as at ss_cold and ss_hot themselves (1079 and 1114 ps). The limit that matters is the drain-gate window, and it holds: pulsegen_blk keeps every CG low and DG high with en_h 1.0 to 1.5 ns after p1 at every corner, and the whole macro's wake bench at ss_cold_hv (slow devices, 1.62 V against VDDH 3.6 V, the point where pgate's shifter is weakest) gives a wake of 35.0 ns with no runt and no parked fault (build/main_work/x_wake). The kick at ss_cold_hvdd is 248 ps against the bench's 250 ps, and the ring still starts (en_h rises 24.3 ns after en). At ff_cold_lv the ring runs at 316 MHz and busy reached pgate too late for the first p1 edge, so en_h fell on a later one (0.74 ns after it), which is the intended synchronous behaviour, though the bench's busy check, written for the first edge, flags it.

## Tail bias and start-up (dac, stability, startup)

Run folders were build/main_work/x_more/spec/BENCH/CORNER, on the circuits of commit ddf2570.

| Corner | Smallest DAC step (%) | Phase margin (deg) | Latched ring start (ns) | Bias start (ns) |
|---|---|---|---|---|
| ss_cold_rlow | 0.614 | 83.5 | 31.6 | 24.1 |
| ss_hot_rlow | 0.482 | 84.4 | 31.3 | 29.0 |
| ss_cold_hv | 0.669 | 75.1 | 33.4 | 21.4 |
| ss_hot_hv | 0.553 | 79.1 | 33.2 | 27.6 |
| ss_cold_hvdd | 0.650 | 71.5 | 23.3 | 12.7 |
| ff_hot_lv | 0.541 | 81.1 | 25.3 | 23.3 |
| ff_hot_lv_rhigh | 0.586 | 76.5 | 27.9 | 20.6 |
| ff_hot_rhigh | 0.572 | 75.1 | 21.4 | 14.7 |
| ff_cold | 0.636 | 74.3 | 18.0 | 10.8 |
| ff_cold_lv | 0.655 | 77.7 | 25.3 | 17.9 |

The reset case of the startup bench (pgate's storage set to running, en low) leaves en_h at most 1.4e-8 V and the supply current at most 0.70 uA (ss_cold_hvdd) at every crossing.

## Level shifter (lvlshift_blk)

Delays from the 1.8 V input crossing to outp rising and outn falling at mid-swing, the skew of outp's rise against outn's fall, the level at which they cross, and the highest voltage on the thin input device's drain. Run folders as above.

| Corner | Rise delay (ps) | Fall delay (ps) | Rise skew (ps) | Crossing (% of VDDH) | Thin drain peak (V) |
|---|---|---|---|---|---|
| ss_cold_rlow | 304 | 583 | 91 | 70.2 | 1.19 |
| ss_hot_rlow | 347 | 688 | 110 | 69.4 | 1.41 |
| ss_cold_hv | 342 | 519 | 76 | 68.1 | 1.20 |
| ss_hot_hv | 386 | 608 | 91 | 67.7 | 1.42 |
| ss_cold_hvdd | 216 | 566 | 92 | 70.9 | 1.48 |
| ff_hot_lv | 269 | 552 | 89 | 67.9 | 1.43 |
| ff_hot_lv_rhigh | 269 | 552 | 89 | 67.9 | 1.43 |
| ff_hot_rhigh | 201 | 468 | 82 | 68.9 | 1.73 |
| ff_cold | 167 | 392 | 70 | 69.5 | 1.60 |
| ff_cold_lv | 230 | 468 | 75 | 68.4 | 1.29 |

The outputs cross at about 69% of VDDH, because the rising and falling edges are balanced through the whole chain into the combiners rather than at the shifter outputs (doc/failures.md). The thin input device never sees more than VDD.

## Ring and shifters (ring_blk at code 23)

The five intervals from P(k-1) rising to Pbk falling, and the twelve tap intervals of the 1.8 V ring, stay within 0.11 ps and 0.34 ps of each other at every crossing, with the ring between 212 and 344 MHz at this fixed code. Run folders were build/main_work/x_blocks/spec/ring_blk/CORNER.

## Drain-gate handoff on the drawn core (pulses bench)

The whole macro, phasegen extracted with the shifter's assist pair (design of commit 797eac7), at every combination of typical, slow and fast devices with both ends of VDD, VDDH and temperature, each process with its sign-off corner's passives. Each line is one run of `signoff sim signoff/sictap.toml pulses --corner C --at vdd=V --at vddh=H --at temp=T --samples 0`, outside CI, with the search on the whole core. The worst overlap covers all six adjacent pairs, and the DG-CG1 column is that pair alone.

| Devices | VDD | VDDH | Temperature | Passives | Code | Ring (MHz) | Widths (ps) | Worst overlap (ps) | DG-CG1 (ps) | Good periods of 8 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.62 V | 3.0 V | -20 C | nominal | 63 | 238.9 | 349.8 to 357.1 | 5.3 | 0.0 | 8 |
| tt | 1.62 V | 3.0 V | 85 C | nominal | 63 | 231.7 | 348.9 to 356.4 | 0.0 | 0.0 | 8 |
| tt | 1.62 V | 3.6 V | -20 C | nominal | 63 | 238.9 | 354.4 to 361.5 | 9.8 | 0.0 | 8 |
| tt | 1.62 V | 3.6 V | 85 C | nominal | 63 | 231.7 | 355.3 to 362.3 | 0.0 | 0.0 | 8 |
| tt | 1.98 V | 3.0 V | -20 C | nominal | 16 | 251.0 | 335.5 to 342.0 | 5.8 | 0.0 | 8 |
| tt | 1.98 V | 3.0 V | 85 C | nominal | 26 | 248.8 | 323.1 to 330.3 | 0.0 | 0.0 | 8 |
| tt | 1.98 V | 3.6 V | -20 C | nominal | 16 | 251.0 | 343.5 to 349.8 | 13.8 | 0.0 | 8 |
| tt | 1.98 V | 3.6 V | 85 C | nominal | 26 | 248.8 | 336.5 to 343.0 | 4.6 | 0.0 | 8 |
| ss | 1.62 V | 3.0 V | -20 C | high | 63 | 201.5 | 418.0 to 426.5 | 9.4 | 0.0 | 8 |
| ss | 1.62 V | 3.0 V | 85 C | high | 63 | 197.5 | 418.9 to 427.1 | 1.2 | 0.0 | 8 |
| ss | 1.62 V | 3.6 V | -20 C | high | 63 | 201.5 | 417.5 to 425.8 | 8.8 | 0.0 | 8 |
| ss | 1.62 V | 3.6 V | 85 C | high | 63 | 197.5 | 418.3 to 426.1 | 0.4 | 0.0 | 8 |
| ss | 1.98 V | 3.0 V | -20 C | high | 32 | 249.4 | 338.0 to 344.5 | 6.6 | 0.0 | 8 |
| ss | 1.98 V | 3.0 V | 85 C | high | 54 | 249.9 | 317.9 to 325.3 | 5.3 | 5.3 | 8 |
| ss | 1.98 V | 3.6 V | -20 C | high | 32 | 249.4 | 345.1 to 351.4 | 13.7 | 0.0 | 8 |
| ss | 1.98 V | 3.6 V | 85 C | high | 54 | 249.9 | 333.9 to 340.4 | 3.7 | 0.0 | 8 |
| ff | 1.62 V | 3.0 V | -20 C | low | 20 | 250.6 | 335.2 to 342.1 | 6.6 | 0.0 | 8 |
| ff | 1.62 V | 3.0 V | 85 C | low | 28 | 250.3 | 321.4 to 328.7 | 0.0 | 0.0 | 8 |
| ff | 1.62 V | 3.6 V | -20 C | low | 20 | 250.6 | 344.7 to 351.4 | 15.9 | 0.0 | 8 |
| ff | 1.62 V | 3.6 V | 85 C | low | 28 | 250.3 | 333.7 to 340.5 | 4.7 | 0.0 | 8 |
| ff | 1.98 V | 3.0 V | -20 C | low | 0 | 248.4 | 341.0 to 347.8 | 7.7 | 0.0 | 8 |
| ff | 1.98 V | 3.0 V | 85 C | low | 4 | 249.2 | 325.6 to 333.1 | 0.0 | 0.0 | 8 |
| ff | 1.98 V | 3.6 V | -20 C | low | 0 | 248.4 | 351.2 to 357.8 | 17.9 | 0.0 | 8 |
| ff | 1.98 V | 3.6 V | 85 C | low | 4 | 249.2 | 340.0 to 346.9 | 9.0 | 0.0 | 8 |

Every handoff holds at every point. The worst overlap is 17.9 ps, between collection gates with fast devices at 1.98 V, 3.6 V and -20 C, and DG-CG1 is at most 5.3 ps. Before the assist pair DG-CG1 reached 129.1 ps at slow devices with 1.98 V, 3.0 V and 85 C (doc/failures.md, drain gate behind P5's fall). Where VDD is 1.62 V with typical or slow devices the search ends at code 63 below 243.75 MHz, so the frequency row and the code-63 range row fail there, and the widths follow that ring's T/12 (outside the width row with slow devices). With typical devices code 63 runs the ring under 250 MHz at -20, 27 and 85 C; 27 C is not in this table. With fast devices at 1.98 V, 3.6 V and -20 C the search ends at code 0, and the step from code 0 to 1 there is over 1.5%, so the trim step row fails at ff_cold on the drawn core as on the schematic. These are the range misses of the drawn tap load, not handoff faults.

pulsegen_blk, with the schematic shifters and ideal-timed phases, at the same 24 points (`signoff sim benches/blocks.toml pulsegen_blk --corner C --at vdd=1.62,1.98 --at vddh=3.0,3.6 --at temp=-20,85`) leaves a gap at DG-CG1 of 28.4 to 57.8 ps and keeps every CG gated after en_h falls. Its widths read 10 to 73 ps short of T/12, because the schematic lacks the drawn mid node (doc/failures.md, shifter balance).

## Still open

- ff_cold misses the trim step row, on the drawn core as on the schematic: the search ends at code 0, where the step to code 1 is over 1.5% (1.77% on the schematic).
- With typical or slow devices at VDD 1.62 V the drawn core misses the frequency and code-63 range rows: code 63 runs the ring under 250 MHz, and the search ends there below 243.75 MHz.
- pgate_blk's own 1 ns margin on en_h is missed at the slow corners and crossings (above), with the drain-gate window held.


.subckt sictap_core VDD VDDH VSS en busy rst_n range c0 c1 c2 c3 c4 c5 ring_clk cg1 cg2 cg3 cg4 cg5 dg

xgate VDD VDDH VSS en busy rst_n tap1 en_b kick en_h pgate
xbias VDD VSS en_b range c0 c1 c2 c3 c4 c5 ntail ptail tailbias
xphase VDD VDDH VSS ntail ptail en_b kick P0 P1 P2 P3 P4 P5 Pb0 Pb1 Pb2 Pb3 Pb4 Pb5 ring_clk tap1 phasegen
xpulse VDDH VSS en_h P0 P1 P2 P3 P4 P5 Pb0 Pb1 Pb2 Pb3 Pb4 Pb5 cg1 cg2 cg3 cg4 cg5 dg pulsegen

* ESTIMATED WIRE LOADS
* pgate sits at the stage 0 end of the folded ring. en_b runs the length of both
* rows and the bias (about 80 um), en_h along the six combiners (about 60 um),
* the tail lines over the twelve stage tails (about 60 um each).
cwire_en_b en_b VSS 12f
cwire_kick kick VSS 2f
cwire_en_h en_h VSS 9f
cwire_tap1 tap1 VSS 3f
cwire_ntail ntail VSS 9f
cwire_ptail ptail VSS 9f
.ends

.subckt sictap_core VDD VDDH VSS en busy rst_n range c0 c1 c2 c3 c4 c5 ring_clk cg1 cg2 cg3 cg4 cg5 dg

xgate VDD VDDH VSS en busy rst_n tap1 en_b kick en_h pgate
xbias VDD VSS en_b range c0 c1 c2 c3 c4 c5 ntail ptail tailbias
xphase VDD VDDH VSS ntail ptail en_b kick P0 P1 P2 P3 P4 P5 Pb0 Pb1 Pb2 Pb3 Pb4 Pb5 ring_clk tap1 phasegen
xpulse VDDH VSS en_h P0 P1 P2 P3 P4 P5 Pb0 Pb1 Pb2 Pb3 Pb4 Pb5 cg1 cg2 cg3 cg4 cg5 dg pulsegen

* ESTIMATED WIRE LOADS
* Only the wires outside the drawn core. pgate sits at the stage 0 end of the core,
* en_b runs from it to the core and the bias (about 30 um), en_h along the six
* combiners (about 60 um). The tail lines to the core are in tailbias.
cwire_en_b en_b VSS 4f
cwire_kick kick VSS 2f
cwire_en_h en_h VSS 9f
cwire_tap1 tap1 VSS 3f

* Each shifter output runs about 20 um of metal 2 to its combiner input.
cwire_P0 P0 VSS 3f
cwire_P1 P1 VSS 3f
cwire_P2 P2 VSS 3f
cwire_P3 P3 VSS 3f
cwire_P4 P4 VSS 3f
cwire_P5 P5 VSS 3f
cwire_Pb0 Pb0 VSS 3f
cwire_Pb1 Pb1 VSS 3f
cwire_Pb2 Pb2 VSS 3f
cwire_Pb3 Pb3 VSS 3f
cwire_Pb4 Pb4 VSS 3f
cwire_Pb5 Pb5 VSS 3f
.ends

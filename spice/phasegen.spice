.subckt phasegen VDD VDDH VSS ntail ptail en_b kick P0 P1 P2 P3 P4 P5 Pb0 Pb1 Pb2 Pb3 Pb4 Pb5 ring_clk tap1

* SPICE names are case-blind, so the 1.8 V taps are tap_p/tap_n to keep them apart from P and Pb.
xring VDD VSS ntail ptail en_b kick tap_p0 tap_p1 tap_p2 tap_p3 tap_p4 tap_p5 tap_n0 tap_n1 tap_n2 tap_n3 tap_n4 tap_n5
+ buf_p0 buf_p1 buf_p2 buf_p3 buf_p4 buf_p5 buf_n0 buf_n1 buf_n2 buf_n3 buf_n4 buf_n5 ring_clk tap1 ring

* SHIFTERS
* Shifter k takes the buffered taps of stage k, so Pk is in phase with pk and Pbk with nk.
xshift0 VDD VDDH VSS buf_p0 buf_n0 P0 Pb0 lvlshift
xshift1 VDD VDDH VSS buf_p1 buf_n1 P1 Pb1 lvlshift
xshift2 VDD VDDH VSS buf_p2 buf_n2 P2 Pb2 lvlshift
xshift3 VDD VDDH VSS buf_p3 buf_n3 P3 Pb3 lvlshift
xshift4 VDD VDDH VSS buf_p4 buf_n4 P4 Pb4 lvlshift
xshift5 VDD VDDH VSS buf_p5 buf_n5 P5 Pb5 lvlshift
.ends

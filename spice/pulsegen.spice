.subckt pulsegen VDDH VSS en_h P0 P1 P2 P3 P4 P5 Pb0 Pb1 Pb2 Pb3 Pb4 Pb5 cg1 cg2 cg3 cg4 cg5 dg

* COLLECTION GATES
* CGk is high from P(k-1) rising to Pbk falling.
xand1 VDDH VSS en_h P0 Pb1 cg1_b comb_and
xand2 VDDH VSS en_h P1 Pb2 cg2_b comb_and
xand3 VDDH VSS en_h P2 Pb3 cg3_b comb_and
xand4 VDDH VSS en_h P3 Pb4 cg4_b comb_and
xand5 VDDH VSS en_h P4 Pb5 cg5_b comb_and

* DRAIN GATE
* NOR of P5 and Pb0, so DG falls with CG1 rising and rises with CG5 falling.
xor VDDH VSS en_h P5 Pb0 dg_b comb_or

* DRIVERS
xdriver1 VDDH VSS cg1_b cg1 driver
xdriver2 VDDH VSS cg2_b cg2 driver
xdriver3 VDDH VSS cg3_b cg3 driver
xdriver4 VDDH VSS cg4_b cg4 driver
xdriver5 VDDH VSS cg5_b cg5 driver
xdriver_dg VDDH VSS dg_b dg driver

* ESTIMATED WIRE LOADS
* Every shifter output runs about 20 um to its combiner pin, and each combiner sits against its driver.
cwire_p0 P0 VSS 3f
cwire_p1 P1 VSS 3f
cwire_p2 P2 VSS 3f
cwire_p3 P3 VSS 3f
cwire_p4 P4 VSS 3f
cwire_p5 P5 VSS 3f
cwire_pb0 Pb0 VSS 3f
cwire_pb1 Pb1 VSS 3f
cwire_pb2 Pb2 VSS 3f
cwire_pb3 Pb3 VSS 3f
cwire_pb4 Pb4 VSS 3f
cwire_pb5 Pb5 VSS 3f
cwire_cg1_b cg1_b VSS 1f
cwire_cg2_b cg2_b VSS 1f
cwire_cg3_b cg3_b VSS 1f
cwire_cg4_b cg4_b VSS 1f
cwire_cg5_b cg5_b VSS 1f
cwire_dg_b dg_b VSS 1f
.ends

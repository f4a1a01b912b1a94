.subckt tailbias VDD VSS en_b range c0 c1 c2 c3 c4 c5 ntail ptail

* REFERENCE
xreference VDD VSS en_b loop loop pbias ntail ptail vref

* CODE UNITS
* 63 units over the 72-unit base in vref (u = 1/72). A larger unit would widen the span at ss
* but the fast, cold crossing already steps by up to 1.9% near 250 MHz.
xunit0_0 VDD VSS pbias c0 ntail dacunit
xunit1_0 VDD VSS pbias c1 ntail dacunit
xunit1_1 VDD VSS pbias c1 ntail dacunit
xunit2_0 VDD VSS pbias c2 ntail dacunit
xunit2_1 VDD VSS pbias c2 ntail dacunit
xunit2_2 VDD VSS pbias c2 ntail dacunit
xunit2_3 VDD VSS pbias c2 ntail dacunit
xunit3_0 VDD VSS pbias c3 ntail dacunit
xunit3_1 VDD VSS pbias c3 ntail dacunit
xunit3_2 VDD VSS pbias c3 ntail dacunit
xunit3_3 VDD VSS pbias c3 ntail dacunit
xunit3_4 VDD VSS pbias c3 ntail dacunit
xunit3_5 VDD VSS pbias c3 ntail dacunit
xunit3_6 VDD VSS pbias c3 ntail dacunit
xunit3_7 VDD VSS pbias c3 ntail dacunit
xunit4_0 VDD VSS pbias c4 ntail dacunit
xunit4_1 VDD VSS pbias c4 ntail dacunit
xunit4_2 VDD VSS pbias c4 ntail dacunit
xunit4_3 VDD VSS pbias c4 ntail dacunit
xunit4_4 VDD VSS pbias c4 ntail dacunit
xunit4_5 VDD VSS pbias c4 ntail dacunit
xunit4_6 VDD VSS pbias c4 ntail dacunit
xunit4_7 VDD VSS pbias c4 ntail dacunit
xunit4_8 VDD VSS pbias c4 ntail dacunit
xunit4_9 VDD VSS pbias c4 ntail dacunit
xunit4_10 VDD VSS pbias c4 ntail dacunit
xunit4_11 VDD VSS pbias c4 ntail dacunit
xunit4_12 VDD VSS pbias c4 ntail dacunit
xunit4_13 VDD VSS pbias c4 ntail dacunit
xunit4_14 VDD VSS pbias c4 ntail dacunit
xunit4_15 VDD VSS pbias c4 ntail dacunit
xunit5_0 VDD VSS pbias c5 ntail dacunit
xunit5_1 VDD VSS pbias c5 ntail dacunit
xunit5_2 VDD VSS pbias c5 ntail dacunit
xunit5_3 VDD VSS pbias c5 ntail dacunit
xunit5_4 VDD VSS pbias c5 ntail dacunit
xunit5_5 VDD VSS pbias c5 ntail dacunit
xunit5_6 VDD VSS pbias c5 ntail dacunit
xunit5_7 VDD VSS pbias c5 ntail dacunit
xunit5_8 VDD VSS pbias c5 ntail dacunit
xunit5_9 VDD VSS pbias c5 ntail dacunit
xunit5_10 VDD VSS pbias c5 ntail dacunit
xunit5_11 VDD VSS pbias c5 ntail dacunit
xunit5_12 VDD VSS pbias c5 ntail dacunit
xunit5_13 VDD VSS pbias c5 ntail dacunit
xunit5_14 VDD VSS pbias c5 ntail dacunit
xunit5_15 VDD VSS pbias c5 ntail dacunit
xunit5_16 VDD VSS pbias c5 ntail dacunit
xunit5_17 VDD VSS pbias c5 ntail dacunit
xunit5_18 VDD VSS pbias c5 ntail dacunit
xunit5_19 VDD VSS pbias c5 ntail dacunit
xunit5_20 VDD VSS pbias c5 ntail dacunit
xunit5_21 VDD VSS pbias c5 ntail dacunit
xunit5_22 VDD VSS pbias c5 ntail dacunit
xunit5_23 VDD VSS pbias c5 ntail dacunit
xunit5_24 VDD VSS pbias c5 ntail dacunit
xunit5_25 VDD VSS pbias c5 ntail dacunit
xunit5_26 VDD VSS pbias c5 ntail dacunit
xunit5_27 VDD VSS pbias c5 ntail dacunit
xunit5_28 VDD VSS pbias c5 ntail dacunit
xunit5_29 VDD VSS pbias c5 ntail dacunit
xunit5_30 VDD VSS pbias c5 ntail dacunit
xunit5_31 VDD VSS pbias c5 ntail dacunit

* RANGE LEG
* With range high a copy of the reference current joins the pbias diode, so the base and every
* unit rise by 1.6 together. The copy's gate is switched rather than its drain, to leave only the
* junctions of off devices on loop and pbias with range low.
xinvert_n range_b range VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xinvert_p range_b range VDD VDD sky130_fd_pr__pfet_01v8 L=0.2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xpass_n boost_gate range loop VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xpass_p boost_gate range_b loop VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xpark boost_gate range_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xboost pbias boost_gate VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4.8 nf=2 ad=0.696 as=1.392 pd=5.38 ps=10.76 nrd=0.0604 nrs=0.0604 sa=0 sb=0 sd=0 mult=1 m=1

* ESTIMATED WIRE LOADS
* pbias runs over the unit array, ntail and ptail to the ring about 40 um each.
cwire_pbias pbias VSS 20f
cwire_ntail ntail VSS 6f
cwire_ptail ptail VSS 6f
.ends

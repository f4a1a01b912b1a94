* tail bias and gate path for the model's parameters

.param code=0

* SUPPLIES
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vvss vss 0 0

* ENABLE
* Held on from the start, so the operating point is the running bias.
ven en_drive 0 {vdd}
xen en_drive en_b vdd vss benchinv

* TAIL BIAS
xbias vdd vss en_b vss c0 c1 c2 c3 c4 c5 ntail ptail tailbias

* RING TAIL REPLICA
* One stage's tail device on ntail, with its drain on VDD through vreplica, carries the
* current that each ring tail would.
vreplica vdd replica_drain 0
xreplica replica_drain ntail vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* RING PHASES
* Twelve PWL sources at 250 MHz, one T/12 apart, each through a bench inverter. phase_pk rises
* at 2 ns + k T/12, and phase_nk is its complement. They stand in for the ring nodes, so the
* path delays run from a ring node to a gate, through the tap buffer as in the core.
vsource_p0 source_p0 0 pwl(0 {vdd} 0.1n {vdd} 1.95n {vdd} 2.05n 0 3.95n 0 4.05n {vdd} 4.1n {vdd}) r=0.1n td=0.000000n
vsource_n0 source_n0 0 pwl(0 0 0.1n 0 1.95n 0 2.05n {vdd} 3.95n {vdd} 4.05n 0 4.1n 0) r=0.1n td=0.000000n
vsource_p1 source_p1 0 pwl(0 {vdd} 0.1n {vdd} 1.95n {vdd} 2.05n 0 3.95n 0 4.05n {vdd} 4.1n {vdd}) r=0.1n td=0.333333n
vsource_n1 source_n1 0 pwl(0 0 0.1n 0 1.95n 0 2.05n {vdd} 3.95n {vdd} 4.05n 0 4.1n 0) r=0.1n td=0.333333n
vsource_p2 source_p2 0 pwl(0 {vdd} 0.1n {vdd} 1.95n {vdd} 2.05n 0 3.95n 0 4.05n {vdd} 4.1n {vdd}) r=0.1n td=0.666667n
vsource_n2 source_n2 0 pwl(0 0 0.1n 0 1.95n 0 2.05n {vdd} 3.95n {vdd} 4.05n 0 4.1n 0) r=0.1n td=0.666667n
vsource_p3 source_p3 0 pwl(0 {vdd} 0.1n {vdd} 1.95n {vdd} 2.05n 0 3.95n 0 4.05n {vdd} 4.1n {vdd}) r=0.1n td=1.000000n
vsource_n3 source_n3 0 pwl(0 0 0.1n 0 1.95n 0 2.05n {vdd} 3.95n {vdd} 4.05n 0 4.1n 0) r=0.1n td=1.000000n
vsource_p4 source_p4 0 pwl(0 {vdd} 0.1n {vdd} 1.95n {vdd} 2.05n 0 3.95n 0 4.05n {vdd} 4.1n {vdd}) r=0.1n td=1.333333n
vsource_n4 source_n4 0 pwl(0 0 0.1n 0 1.95n 0 2.05n {vdd} 3.95n {vdd} 4.05n 0 4.1n 0) r=0.1n td=1.333333n
vsource_p5 source_p5 0 pwl(0 {vdd} 0.1n {vdd} 1.95n {vdd} 2.05n 0 3.95n 0 4.05n {vdd} 4.1n {vdd}) r=0.1n td=1.666667n
vsource_n5 source_n5 0 pwl(0 0 0.1n 0 1.95n 0 2.05n {vdd} 3.95n {vdd} 4.05n 0 4.1n 0) r=0.1n td=1.666667n
xphase_p0 source_p0 phase_p0 vdd vss benchinv
xphase_n0 source_n0 phase_n0 vdd vss benchinv
xphase_p1 source_p1 phase_p1 vdd vss benchinv
xphase_n1 source_n1 phase_n1 vdd vss benchinv
xphase_p2 source_p2 phase_p2 vdd vss benchinv
xphase_n2 source_n2 phase_n2 vdd vss benchinv
xphase_p3 source_p3 phase_p3 vdd vss benchinv
xphase_n3 source_n3 phase_n3 vdd vss benchinv
xphase_p4 source_p4 phase_p4 vdd vss benchinv
xphase_n4 source_n4 phase_n4 vdd vss benchinv
xphase_p5 source_p5 phase_p5 vdd vss benchinv
xphase_n5 source_n5 phase_n5 vdd vss benchinv
* TAP BUFFERS
* Each buffer output carries its tap inverter and about 20 um of metal 3 and 4 to the shifter.
xbuffer_p0 vdd vss phase_p0 buf_p0 tapbuf
xbuffer_n0 vdd vss phase_n0 buf_n0 tapbuf
xbuffer_p1 vdd vss phase_p1 buf_p1 tapbuf
xbuffer_n1 vdd vss phase_n1 buf_n1 tapbuf
xbuffer_p2 vdd vss phase_p2 buf_p2 tapbuf
xbuffer_n2 vdd vss phase_n2 buf_n2 tapbuf
xbuffer_p3 vdd vss phase_p3 buf_p3 tapbuf
xbuffer_n3 vdd vss phase_n3 buf_n3 tapbuf
xbuffer_p4 vdd vss phase_p4 buf_p4 tapbuf
xbuffer_n4 vdd vss phase_n4 buf_n4 tapbuf
xbuffer_p5 vdd vss phase_p5 buf_p5 tapbuf
xbuffer_n5 vdd vss phase_n5 buf_n5 tapbuf
xinverter_p0 vdd vss buf_p0 spare_p0 tapinv
xinverter_n0 vdd vss buf_n0 spare_n0 tapinv
xinverter_p1 vdd vss buf_p1 spare_p1 tapinv
xinverter_n1 vdd vss buf_n1 spare_n1 tapinv
xinverter_p2 vdd vss buf_p2 spare_p2 tapinv
xinverter_n2 vdd vss buf_n2 spare_n2 tapinv
xinverter_p3 vdd vss buf_p3 spare_p3 tapinv
xinverter_n3 vdd vss buf_n3 spare_n3 tapinv
xinverter_p4 vdd vss buf_p4 spare_p4 tapinv
xinverter_n4 vdd vss buf_n4 spare_n4 tapinv
xinverter_p5 vdd vss buf_p5 spare_p5 tapinv
xinverter_n5 vdd vss buf_n5 spare_n5 tapinv
cwire_p0 buf_p0 vss 4f
cwire_n0 buf_n0 vss 4f
cwire_p1 buf_p1 vss 4f
cwire_n1 buf_n1 vss 4f
cwire_p2 buf_p2 vss 4f
cwire_n2 buf_n2 vss 4f
cwire_p3 buf_p3 vss 4f
cwire_n3 buf_n3 vss 4f
cwire_p4 buf_p4 vss 4f
cwire_n4 buf_n4 vss 4f
cwire_p5 buf_p5 vss 4f
cwire_n5 buf_n5 vss 4f

* SHIFTERS
xshift0 vdd vddh vss buf_p0 buf_n0 P0 Pb0 lvlshift
xshift1 vdd vddh vss buf_p1 buf_n1 P1 Pb1 lvlshift
xshift2 vdd vddh vss buf_p2 buf_n2 P2 Pb2 lvlshift
xshift3 vdd vddh vss buf_p3 buf_n3 P3 Pb3 lvlshift
xshift4 vdd vddh vss buf_p4 buf_n4 P4 Pb4 lvlshift
xshift5 vdd vddh vss buf_p5 buf_n5 P5 Pb5 lvlshift

* COMBINERS, DRIVERS AND GATE LOADS
* en_h is tied high, because only the running edges are measured.
xpulsegen vddh vss vddh P0 P1 P2 P3 P4 P5 Pb0 Pb1 Pb2 Pb3 Pb4 Pb5 cg1 cg2 cg3 cg4 cg5 dg pulsegen
cgate_cg1 cg1 vss 100f
cgate_cg2 cg2 vss 100f
cgate_cg3 cg3 vss 100f
cgate_cg4 cg4 vss 100f
cgate_cg5 cg5 vss 100f
cgate_dg dg vss 100f

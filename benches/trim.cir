* ring and tail bias for the trim search

.param code=32
.param tstop=70n

* SUPPLIES
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vvss vss 0 0

* BENCH DRIVERS
* Stimuli reach the macro through kit inverters, so edges and source impedance are real.
.subckt benchinv in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1
xp out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.173 nrs=0.173 sa=0 sb=0 sd=0 mult=1 m=1
.ends

* ENABLE AND KICK
ven en_drive 0 pwl(0 0 1n 0 1.05n {vdd})
xen en_drive en_b vdd vss benchinv
vkick kick_drive 0 pwl(0 {vdd} 1.2n {vdd} 1.25n 0 1.7n 0 1.75n {vdd})
xkick kick_drive kick vdd vss benchinv

* CODE
* Bit k of code, inverted at the source and again by the driver.
vbit0 bit0_drive 0 {vdd*(1-(floor(code/1)-2*floor(code/2)))}
vbit1 bit1_drive 0 {vdd*(1-(floor(code/2)-2*floor(code/4)))}
vbit2 bit2_drive 0 {vdd*(1-(floor(code/4)-2*floor(code/8)))}
vbit3 bit3_drive 0 {vdd*(1-(floor(code/8)-2*floor(code/16)))}
vbit4 bit4_drive 0 {vdd*(1-(floor(code/16)-2*floor(code/32)))}
vbit5 bit5_drive 0 {vdd*(1-(floor(code/32)-2*floor(code/64)))}
xbit0 bit0_drive c0 vdd vss benchinv
xbit1 bit1_drive c1 vdd vss benchinv
xbit2 bit2_drive c2 vdd vss benchinv
xbit3 bit3_drive c3 vdd vss benchinv
xbit4 bit4_drive c4 vdd vss benchinv
xbit5 bit5_drive c5 vdd vss benchinv

* DEVICE UNDER TEST
xbias vdd vss en_b vss c0 c1 c2 c3 c4 c5 ntail ptail tailbias
xphase vdd vddh vss ntail ptail en_b kick P0 P1 P2 P3 P4 P5 Pb0 Pb1 Pb2 Pb3 Pb4 Pb5 ring_clk tap1 phasegen

* LOADS
* Combiner inputs, about 2.5 fF each, stand in for pulsegen. ring_clk and tap1
* drive one flop clock or one gate input of the logic with its wire.
cload_P0 P0 vss 2.5f
cload_P1 P1 vss 2.5f
cload_P2 P2 vss 2.5f
cload_P3 P3 vss 2.5f
cload_P4 P4 vss 2.5f
cload_P5 P5 vss 2.5f
cload_Pb0 Pb0 vss 2.5f
cload_Pb1 Pb1 vss 2.5f
cload_Pb2 Pb2 vss 2.5f
cload_Pb3 Pb3 vss 2.5f
cload_Pb4 Pb4 vss 2.5f
cload_Pb5 Pb5 vss 2.5f
cload_clk ring_clk vss 5f
cload_tap1 tap1 vss 5f

* bench drivers shared by the benches

* BENCH INVERTER
* Stimuli reach the macro through kit inverters, so edges and source impedance are real.
.subckt benchinv in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1
xp out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.173 nrs=0.173 sa=0 sb=0 sd=0 mult=1 m=1
.ends

* CODE
* Bit k of the deck's code parameter, inverted at the source and again by the driver.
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

* sictap_core with its gate loads

.param code=32
.param busy_level=0
* en edges: rise0, then falls and rises in pairs; unused ones lie past the run
.param rise0=2n fall1=10u rise1=10.1u fall2=10.2u rise2=10.3u fall3=10.4u rise3=10.5u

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

* CONTROLS
* Each source is the complement of its input, inverted again by the driver.
ven en_drive 0 pwl(0 {vdd} {rise0} {vdd} {rise0+50p} 0
+ {fall1} 0 {fall1+50p} {vdd} {rise1} {vdd} {rise1+50p} 0
+ {fall2} 0 {fall2+50p} {vdd} {rise2} {vdd} {rise2+50p} 0
+ {fall3} 0 {fall3+50p} {vdd} {rise3} {vdd} {rise3+50p} 0)
xen en_drive en vdd vss benchinv
vrst rst_drive 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)
xrst rst_drive rst_n vdd vss benchinv
vbusy busy_drive 0 {vdd-busy_level}
xbusy busy_drive busy vdd vss benchinv

* CODE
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
xcore vdd vddh vss en busy rst_n vss c0 c1 c2 c3 c4 c5 ring_clk cg1 cg2 cg3 cg4 cg5 dg sictap_core

* LOADS
* Each gate and its bump, as the specification's 100 fF bench model.
cgate1 cg1 vss 100f
cgate2 cg2 vss 100f
cgate3 cg3 vss 100f
cgate4 cg4 vss 100f
cgate5 cg5 vss 100f
cdrain dg vss 100f
cload_clk ring_clk vss 5f

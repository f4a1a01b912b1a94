* ring start-up from its latched state, with reset at power-up

.param code=32
.param twake=80n

* SUPPLIES
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vbench vdd_bench 0 {vdd}
vvss vss 0 0

* STIMULI
.subckt drive in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1
xp out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.173 nrs=0.173 sa=0 sb=0 sd=0 mult=1 m=1
.ends
ven en_pwl 0 pwl(0 {vdd} {twake} {vdd} {twake+50p} 0)
xen en_pwl en vdd_bench vss drive
vbusy busy_pwl 0 {vdd}
xbusy busy_pwl busy vdd_bench vss drive
vrst rst_pwl 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0)
xrst rst_pwl rst_n vdd_bench vss drive

* TAIL BIAS
vrange range_pwl 0 {vdd}
xrange range_pwl range vdd_bench vss drive
vbit0 bit0_pwl 0 {vdd*(1-(floor(code/1)-2*floor(code/2)))}
vbit1 bit1_pwl 0 {vdd*(1-(floor(code/2)-2*floor(code/4)))}
vbit2 bit2_pwl 0 {vdd*(1-(floor(code/4)-2*floor(code/8)))}
vbit3 bit3_pwl 0 {vdd*(1-(floor(code/8)-2*floor(code/16)))}
vbit4 bit4_pwl 0 {vdd*(1-(floor(code/16)-2*floor(code/32)))}
vbit5 bit5_pwl 0 {vdd*(1-(floor(code/32)-2*floor(code/64)))}
xbit0 bit0_pwl c0 vdd_bench vss drive
xbit1 bit1_pwl c1 vdd_bench vss drive
xbit2 bit2_pwl c2 vdd_bench vss drive
xbit3 bit3_pwl c3 vdd_bench vss drive
xbit4 bit4_pwl c4 vdd_bench vss drive
xbit5 bit5_pwl c5 vdd_bench vss drive
xbias vdd vss en_b range c0 c1 c2 c3 c4 c5 ntail ptail tailbias

* RING AND LOADS
xring vdd vss ntail ptail en_b kick p0 p1 p2 p3 p4 p5 n0 n1 n2 n3 n4 n5
+ bp0 bp1 bp2 bp3 bp4 bp5 bn0 bn1 bn2 bn3 bn4 bn5 ring_clk tap1 ring
cclk ring_clk vss 4f

* RING NODE WIRING
* The budgeted wiring of a ring node: 3 fF to the supplies and 0.3 fF between the two
* taps of one stage, which switch against each other. The drawn core carries about
* 12 fF per node, so this ring is lighter than the extracted one.
cwire_p0 p0 vss 3f
cwire_n0 n0 vss 3f
cpair0 p0 n0 0.3f
cwire_p1 p1 vss 3f
cwire_n1 n1 vss 3f
cpair1 p1 n1 0.3f
cwire_p2 p2 vss 3f
cwire_n2 n2 vss 3f
cpair2 p2 n2 0.3f
cwire_p3 p3 vss 3f
cwire_n3 n3 vss 3f
cpair3 p3 n3 0.3f
cwire_p4 p4 vss 3f
cwire_n4 n4 vss 3f
cpair4 p4 n4 0.3f
cwire_p5 p5 vss 3f
cwire_n5 n5 vss 3f
cpair5 p5 n5 0.3f

* BUFFERED TAPS
xshift0 vdd vddh vss bp0 bn0 shift_p0 shift_n0 lvlshift
xshift1 vdd vddh vss bp1 bn1 shift_p1 shift_n1 lvlshift
xshift2 vdd vddh vss bp2 bn2 shift_p2 shift_n2 lvlshift
xshift3 vdd vddh vss bp3 bn3 shift_p3 shift_n3 lvlshift
xshift4 vdd vddh vss bp4 bn4 shift_p4 shift_n4 lvlshift
xshift5 vdd vddh vss bp5 bn5 shift_p5 shift_n5 lvlshift
cbuf_p0 bp0 vss 4f
cbuf_n0 bn0 vss 4f
cbuf_p1 bp1 vss 4f
cbuf_n1 bn1 vss 4f
cbuf_p2 bp2 vss 4f
cbuf_n2 bn2 vss 4f
cbuf_p3 bp3 vss 4f
cbuf_n3 bn3 vss 4f
cbuf_p4 bp4 vss 4f
cbuf_n4 bn4 vss 4f
cbuf_p5 bp5 vss 4f
cbuf_n5 bn5 vss 4f
cload_p0 shift_p0 vss 5.5f
cload_n0 shift_n0 vss 5.5f
cload_p1 shift_p1 vss 5.5f
cload_n1 shift_n1 vss 5.5f
cload_p2 shift_p2 vss 5.5f
cload_n2 shift_n2 vss 5.5f
cload_p3 shift_p3 vss 5.5f
cload_n3 shift_n3 vss 5.5f
cload_p4 shift_p4 vss 5.5f
cload_n4 shift_n4 vss 5.5f
cload_p5 shift_p5 vss 5.5f
cload_n5 shift_n5 vss 5.5f

* POWER GATE
xpgate vdd vddh vss en busy rst_n tap1 en_b kick en_h pgate
cenh en_h vss 20f

* INITIAL STATE
* The ring starts latched (every p low, every n high, stage 0 holding against its input).
* Every pgate flop starts set and the shifter starts high, as if power came up in the
* running state with the ring stopped.
.ic v(p0)=0 v(p1)=0 v(p2)=0 v(p3)=0 v(p4)=0 v(p5)=0
.ic v(n0)={vdd} v(n1)={vdd} v(n2)={vdd} v(n3)={vdd} v(n4)={vdd} v(n5)={vdd}
.ic v(xpgate.xcount1.a_1283_21#)=0 v(xpgate.xcount1.a_1108_47#)={vdd}
.ic v(xpgate.xcount2.a_1283_21#)=0 v(xpgate.xcount2.a_1108_47#)={vdd}
.ic v(xpgate.xcount3.a_1283_21#)=0 v(xpgate.xcount3.a_1108_47#)={vdd}
.ic v(xpgate.xrelease.a_1283_21#)=0 v(xpgate.xrelease.a_1108_47#)={vdd}
.ic v(xpgate.xrun.a_1283_21#)=0 v(xpgate.xrun.a_1108_47#)={vdd}
.ic v(xpgate.shiftx)=0 v(xpgate.shifty)={vddh}

.include spice/ring.spice
.include spice/tailbias.spice

.control
set num_threads=1
save vdd vddh en rst_n en_h en_b p0 xbias.xreference.vx i(vvdd) i(vvddh)
tran 10p 180n

let half = v(vdd)[0]/2
let twake = 80n

* RESET AT POWER-UP
let enh_start = -1
let enh_after = -1
let idd_after = -1
meas tran enh_start find v(en_h) at=0.5n
meas tran enh_after find v(en_h) at=75n
let supply = -(i(vvdd) + i(vvddh))
meas tran idd_after avg supply from=40n to=75n
let reset_idd_ua = idd_after*1e6
echo "en_h before reset $&enh_start"
echo "reset_enh_v = $&enh_after"
echo "reset_idd_ua = $&reset_idd_ua"

* LATCHED START
let ten = -1
let tcycle = -1
meas tran ten when v(en)=half rise=1
let low = 0.1*v(vdd)[0]
let high = 0.9*v(vdd)[0]
meas tran tcycle when v(p0)=low fall=4 td=$&ten
let tfirst = -1
meas tran tfirst when v(p0)=high rise=1 td=$&ten
let first_ns = (tfirst - ten)*1e9
let period_ns = (tcycle - tfirst)*1e9/3.5
echo "p0 first full rise after en, ns $&first_ns, then a period of $&period_ns"
let trise = -1
meas tran trise when v(p0)=high rise=4 td=$&ten
if (ten gt 0) and (tcycle gt ten) and (trise gt ten)
  let latched_start_ns = (tcycle - ten)*1e9
else
  let latched_start_ns = 1e3
end
echo "latched_start_ns = $&latched_start_ns"

* BIAS START
* The reference current is the voltage across its resistor, so vx settles with it.
let final = -1
meas tran final avg v(xbias.xreference.vx) from=170n to=180n
let error = abs(v(xbias.xreference.vx) - final)/final
let tsettle = -1
meas tran tsettle when error=0.02 cross=last
if (final gt 0) and (tsettle gt ten)
  let bias_start_ns = (tsettle - ten)*1e9
else
  let bias_start_ns = 1e3
end
echo "bias_start_ns = $&bias_start_ns"
.endc
.end

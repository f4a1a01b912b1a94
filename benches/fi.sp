* ring frequency against tail current

.param itail=40u
.param pshare=0.5
.param pullres=1e12

* SUPPLIES
vvdd vdd 0 {vdd}
vvss vss 0 0

* BENCH TAIL BIAS
* itail feeds one diode matched to a stage tail. With pullres small, ptail is held at VSS and the
* headers act as plain switches (loads unstarved).
iref vdd ntail {itail}
xdiode_n ntail ntail vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
iptail ptail vss {itail*pshare}
xdiode_p ptail ptail vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
rpull ptail vss {pullres}
cntail ntail vss 1p
cptail ptail vdd 1p

* CONTROLS
* Clamped at the start, released at 1 ns with a 0.5 ns kick on stage 0.
.subckt benchinv in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1
xp out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.173 nrs=0.173 sa=0 sb=0 sd=0 mult=1 m=1
.ends
ven en 0 pwl(0 0 1n 0 1.05n {vdd})
xen en en_b vdd vss benchinv
vkick kick_b 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 1.5n 0 1.55n {vdd})
xkick kick_b kick vdd vss benchinv

* RING AND TAP LOADS
xring vdd vss ntail ptail en_b kick p0 p1 p2 p3 p4 p5 n0 n1 n2 n3 n4 n5 ring_clk tap3 ring
cclk ring_clk vss 4f
ctap3 tap3 vss 4f
* Each tap drives one level shifter input, here its 3.3 V input device alone.
.subckt shifterload in vss
xgate vss in vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
.ends
xload_p0 p0 vss shifterload
xload_p1 p1 vss shifterload
xload_p2 p2 vss shifterload
xload_p3 p3 vss shifterload
xload_p4 p4 vss shifterload
xload_p5 p5 vss shifterload
xload_n0 n0 vss shifterload
xload_n1 n1 vss shifterload
xload_n2 n2 vss shifterload
xload_n3 n3 vss shifterload
xload_n4 n4 vss shifterload
xload_n5 n5 vss shifterload

.include spice/ring.spice

.control
set num_threads=1
save p0
let currents = vector(6)
let currents[0] = 10u
let currents[1] = 20u
let currents[2] = 40u
let currents[3] = 80u
let currents[4] = 160u
let currents[5] = 320u
let periods = vector(6)
let mode = 0
while mode < 2
  if mode = 0
    alterparam pullres=1
  else
    alterparam pullres=1e12
  end
  let k = 0
  while k < 6
    let value = currents[k]
    alterparam itail=$&value
    reset
    tran 5p 60n
    let half = v(p0)[0]/2
    let half = 0.5*maximum(v(p0))
    meas tran first when v(p0)=half rise=1 td=30n
    meas tran last when v(p0)=half rise=4 td=30n
    let periods[k] = (last - first)/3
    let freq = 1e-6/periods[k]
    echo "mode $&mode itail $&value f_mhz $&freq"
    let k = k + 1
  end
  destroy all
  let mode = mode + 1
end
.endc
.end

* ring frequency against tail current

.param itail=260u
.param pshare=0.5

* SUPPLIES
vvdd vdd 0 {vdd}
vvss vss 0 0

* BENCH TAIL BIAS
* itail feeds one diode matched to a stage tail, and pshare*itail one diode matched to a stage header.
iref vdd ntail {itail}
xdiode_n ntail ntail vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.024 nrs=0.024 sa=0 sb=0 sd=0 mult=1 m=1
iptail ptail vss {itail*pshare}
xdiode_p ptail ptail vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0.012 nrs=0.012 sa=0 sb=0 sd=0 mult=1 m=1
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
xring vdd vss ntail ptail en_b kick p0 p1 p2 p3 p4 p5 n0 n1 n2 n3 n4 n5
+ bp0 bp1 bp2 bp3 bp4 bp5 bn0 bn1 bn2 bn3 bn4 bn5 ring_clk tap1 ring
cclk ring_clk vss 4f
ctap1 tap1 vss 4f
* Each tap drives one level shifter input, a 1.8 V device of about 2 fF.
.subckt shifterload in vss
xgate vss in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
cwire in vss 4f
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
save p0 vdd

* CURRENT SWEEP
* 260 and 520 uA are the ends of the code range at the base current.
let currents = vector(4)
let currents[0] = 260u
let currents[1] = 340u
let currents[2] = 440u
let currents[3] = 520u
let freq = vector(4)*0
let k = 0
while k < 4
  let value = currents[k]
  alterparam itail=$&value
  reset
  tran 5p 40n
  let half = v(vdd)[0]/2
  let first = 0
  let last = 0
  meas tran first when v(p0)=half rise=1 td=15n
  meas tran last when v(p0)=half rise=4 td=15n
  if last > first
    let freq[k] = 3e-6/(last - first)
  end
  let k = k + 1
end

* FIGURES
* The fixed share is the constant part of the period in T = a + b/I, fitted at both ends.
if minimum(freq) > 0
  let f260 = freq[0]
  let f340 = freq[1]
  let f440 = freq[2]
  let f520 = freq[3]
  let period_low = 1/f260
  let period_high = 1/f520
  let slope = (period_low - period_high)/(1/260 - 1/520)
  let share = 100*(period_low - slope/260)/period_low
  echo "f_260ua_mhz = $&f260"
  echo "f_340ua_mhz = $&f340"
  echo "f_440ua_mhz = $&f440"
  echo "f_520ua_mhz = $&f520"
  echo "fixed_share_pct = $&share"
else
  echo "ring stopped at some tail current"
end
.endc
.end

* phasegen row bench: ring, shifters and tail bias at a fixed code, pulsegen as the load

.param code=23

* SUPPLIES
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vvss vss 0 0

* BENCH DRIVERS
.include benches/drivers.cir
.subckt enableinv in out vddh vss
xn out in vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xp out in vddh vddh sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
.ends

* ENABLE AND KICK
ven en_drive 0 pwl(0 0 1n 0 1.05n {vdd})
xen en_drive en_b vdd vss benchinv
vkick kick_drive 0 pwl(0 {vdd} 1.2n {vdd} 1.25n 0 1.7n 0 1.75n {vdd})
xkick kick_drive kick vdd vss benchinv
* en_h is held high.
xenable vss en_h vddh vss enableinv

* DEVICE UNDER TEST
.include spice/tailbias.spice
.include spice/pulsegen.spice
xbias vdd vss en_b vss c0 c1 c2 c3 c4 c5 ntail ptail tailbias
xphase vdd vddh vss ntail ptail en_b kick P0 P1 P2 P3 P4 P5 Pb0 Pb1 Pb2 Pb3 Pb4 Pb5 ring_clk tap1 phasegen

* LOADS
* pulsegen itself loads the shifters, so every phase sees its own combiner pin and wire.
xpulsegen vddh vss en_h P0 P1 P2 P3 P4 P5 Pb0 Pb1 Pb2 Pb3 Pb4 Pb5 cg1 cg2 cg3 cg4 cg5 dg pulsegen
cgate_cg1 cg1 vss 100f
cgate_cg2 cg2 vss 100f
cgate_cg3 cg3 vss 100f
cgate_cg4 cg4 vss 100f
cgate_cg5 cg5 vss 100f
cgate_dg dg vss 100f
cload_clk ring_clk vss 5f
cload_tap1 tap1 vss 5f

.control
set num_threads=1
save vdd vddh P0 P1 P2 P3 P4 P5 Pb0 Pb1 Pb2 Pb3 Pb4 Pb5 cg1 cg2 cg3 cg4 cg5
save xphase.tap_p0 xphase.tap_p1 xphase.tap_p2 xphase.tap_p3 xphase.tap_p4 xphase.tap_p5
save xphase.tap_n0 xphase.tap_n1 xphase.tap_n2 xphase.tap_n3 xphase.tap_n4 xphase.tap_n5
tran 10p 58n 0 10p

let half = v(vdd)[0]/2
let half_high = v(vddh)[0]/2
let failures = 0

* PERIOD
* The tail bias settles last. The ring is within 0.1% of its final period by 30 ns at tt but not
* at ss_hot, so the figures are taken from 44 ns.
let first = -1
let second = -1
meas tran first when v(xphase.tap_p0)=half rise=1 from=44n
meas tran second when v(xphase.tap_p0)=half rise=2 from=44n
let period_ps = (second - first)*1e12
let freq_mhz = 1e6/period_ps

* PHASEGEN INTERVALS
* Interval k runs from P(k-1) rising to Pbk falling, the part of CGk's width set ahead of the
* combiners. Each is the mean of two periods, and CGk's own width is taken in the first.
foreach k 1 2 3 4 5
  let interval$k = 0
end
let start = first - 50e-12
foreach period 1 2
  foreach k 1 2 3 4 5
    let rise_time = -1
    let fall_time = -1
    let previous = $k - 1
    meas tran rise_time when v(P$&previous)=half_high rise=1 from=start
    meas tran fall_time when v(Pb$k)=half_high fall=1 from=rise_time
    if rise_time < 0 | fall_time < 0
      let failures = failures + 1
    end
    let interval$k = interval$k + (fall_time - rise_time)*1e12/2
    if $period = 1
      let cg_rise = -1
      let cg_fall = -1
      meas tran cg_rise when v(cg$k)=half_high rise=1 from=rise_time
      meas tran cg_fall when v(cg$k)=half_high fall=1 from=cg_rise
      let width$k = (cg_fall - cg_rise)*1e12
    end
  end
  let start = start + period_ps*1e-12
end
compose intervals values $&interval1 $&interval2 $&interval3 $&interval4 $&interval5
compose widths values $&width1 $&width2 $&width3 $&width4 $&width5
let interval_spread_ps = vecmax(intervals) - vecmin(intervals)
let width_spread_ps = vecmax(widths) - vecmin(widths)

* TAP INTERVALS
* The 1.8 V taps rise in the order p0 to p5, then n0 to n5.
let tap_intervals = vector(12)
let index = 0
let previous_edge = first
foreach tap p1 p2 p3 p4 p5 n0 n1 n2 n3 n4 n5 p0
  let edge = -1
  meas tran edge when v(xphase.tap_$tap)=half rise=1 from=previous_edge
  let tap_intervals[index] = (edge - previous_edge)*1e12
  let previous_edge = edge
  let index = index + 1
end
let tap_spread_ps = vecmax(tap_intervals) - vecmin(tap_intervals)

if failures = 0
  print period_ps freq_mhz
  echo "interval_ps = $&interval1"
  echo "interval_ps = $&interval2"
  echo "interval_ps = $&interval3"
  echo "interval_ps = $&interval4"
  echo "interval_ps = $&interval5"
  print interval_spread_ps tap_spread_ps width_spread_ps
end
echo "meas_failures = $&failures"
.endc
.end

* phasegen alone: the twelve tap intervals at a fixed code

.param code=0

* SUPPLIES
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vvss vss 0 0

* ENABLE AND KICK
ven en_drive 0 pwl(0 0 1n 0 1.05n {vdd})
xen en_drive en_b vdd vss benchinv
vkick kick_drive 0 pwl(0 {vdd} 1.2n {vdd} 1.25n 0 1.7n 0 1.75n {vdd})
xkick kick_drive kick vdd vss benchinv

* DEVICE UNDER TEST
xbias vdd vss en_b vss c0 c1 c2 c3 c4 c5 ntail ptail tailbias
xphase vdd vddh vss ntail ptail en_b kick P0 P1 P2 P3 P4 P5 Pb0 Pb1 Pb2 Pb3 Pb4 Pb5 ring_clk tap1 phasegen

* LOADS
* One combiner input and its wire on every shifter output.
cload_P0 P0 vss 5.5f
cload_P1 P1 vss 5.5f
cload_P2 P2 vss 5.5f
cload_P3 P3 vss 5.5f
cload_P4 P4 vss 5.5f
cload_P5 P5 vss 5.5f
cload_Pb0 Pb0 vss 5.5f
cload_Pb1 Pb1 vss 5.5f
cload_Pb2 Pb2 vss 5.5f
cload_Pb3 Pb3 vss 5.5f
cload_Pb4 Pb4 vss 5.5f
cload_Pb5 Pb5 vss 5.5f
cload_clk ring_clk vss 4f
cload_tap1 tap1 vss 4f

.include benches/drivers.cir
.include spice/tailbias.spice
.include build/xschem/vref.spice
.include build/xschem/dacunit.spice

.control
set num_threads=1
save xphase.tap_p0 xphase.tap_p1 xphase.tap_p2 xphase.tap_p3 xphase.tap_p4 xphase.tap_p5 xphase.tap_n0 xphase.tap_n1 xphase.tap_n2 xphase.tap_n3 xphase.tap_n4 xphase.tap_n5
save xphase.buf_p0 xphase.buf_p1 xphase.buf_p2 xphase.buf_p3 xphase.buf_p4 xphase.buf_p5 xphase.buf_n0 xphase.buf_n1 xphase.buf_n2 xphase.buf_n3 xphase.buf_n4 xphase.buf_n5 vdd
tran 5p 86n

* EDGES
* Four rising edges of every ring node and every buffered tap from the first edge of
* p0 after 40 ns, in ring order. The bias settles last at the slow corners, so the
* count starts late.
let half = v(vdd)[0]/2
let start = -1
meas tran start when v(xphase.tap_p0)=$&half rise=1 td=40n
let from = start - 50p
let edges = vector(96)
let index = 0
let missing = 0
foreach tap tap_p0 tap_p1 tap_p2 tap_p3 tap_p4 tap_p5 tap_n0 tap_n1 tap_n2 tap_n3 tap_n4 tap_n5 buf_p0 buf_p1 buf_p2 buf_p3 buf_p4 buf_p5 buf_n0 buf_n1 buf_n2 buf_n3 buf_n4 buf_n5
  foreach count 1 2 3 4
    let edge = -1
    meas tran edge when v(xphase.$tap)=$&half rise=$count td=$&from
    if edge lt 0
      let missing = missing + 1
    end
    let edges[index] = edge
    let index = index + 1
  end
end

* INTERVALS
* Interval j runs from tap j to tap j+1, the last one from n5 to the next edge of p0,
* averaged over three periods; the ring nodes first, then the buffered taps.
let intervals = vector(24)*0
foreach set 0 12
  foreach period 0 1 2
    let tap = 0
    while tap lt 12
      let here = edges[4*($set + tap) + $period]
      if tap lt 11
        let next = edges[4*($set + tap + 1) + $period]
      else
        let next = edges[4*$set + $period + 1]
      end
      let intervals[$set + tap] = intervals[$set + tap] + (next - here)/3
      let tap = tap + 1
    end
  end
end
let period_ns = (edges[3] - edges[0])/3*1e9
let freq_mhz = 1e3/period_ns
let ring_ps = intervals[0,11]*1e12
let buffered_ps = intervals[12,23]*1e12
echo "ring intervals, ps: $&ring_ps"
echo "buffered intervals, ps: $&buffered_ps"
echo "freq_mhz = $&freq_mhz"
if missing gt 0
  echo "$&missing tap edges were not found"
else
  let interval_spread_ps = vecmax(ring_ps) - vecmin(ring_ps)
  let buffered_spread_ps = vecmax(buffered_ps) - vecmin(buffered_ps)
  echo "interval_spread_ps = $&interval_spread_ps"
  echo "buffered_spread_ps = $&buffered_spread_ps"
end
.endc
.end

* pgate with the ring: wake, burst, busy, power-down and reset

.param code=32

.param twake1=10n tbusy=80n tready=100n tsleep=130n twake2=170n treset=230n

* SUPPLIES
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vvddh_shift vddh_shift 0 {vddh}
vvss vss 0 0

* STIMULI
* Each control comes from an inverted PWL through a kit inverter, so it has a real edge and
* source impedance.
.include benches/drivers.cir
ven en_pwl 0 pwl(0 {vdd} {twake1} {vdd} {twake1+50p} 0 {tsleep} 0 {tsleep+50p} {vdd} {twake2} {vdd} {twake2+50p} 0)
xen en_pwl en vdd vss benchinv
vbusy busy_pwl 0 pwl(0 {vdd} {tbusy} {vdd} {tbusy+50p} 0 {tready} 0 {tready+50p} {vdd})
xbusy busy_pwl busy vdd vss benchinv
vrst rst_pwl 0 pwl(0 {vdd} 2n {vdd} 2.05n 0 {treset} 0 {treset+50p} {vdd} {treset+3n} {vdd} {treset+3.05n} 0)
xrst rst_pwl rst_n vdd vss benchinv

* TAIL BIAS
vrange range_pwl 0 {vdd}
xrange range_pwl range vdd vss benchinv
xbias vdd vss en_b range c0 c1 c2 c3 c4 c5 ntail ptail tailbias

* RING AND LOADS
xring vdd vss ntail ptail en_b kick p0 p1 p2 p3 p4 p5 n0 n1 n2 n3 n4 n5
+ bp0 bp1 bp2 bp3 bp4 bp5 bn0 bn1 bn2 bn3 bn4 bn5 ring_clk tap1 ring
cclk ring_clk vss 4f
* The six shifters load the buffer outputs as in phasegen, with their tap wires and one
* combiner pin and its wire on each output. Their outputs are shifted_p and shifted_n,
* because SPICE names are case-blind and P0 would be the ring's p0. They run from their
* own VDDH source, so the VDDH current below is pgate's.
cwire_p0 bp0 vss 4f
cwire_p1 bp1 vss 4f
cwire_p2 bp2 vss 4f
cwire_p3 bp3 vss 4f
cwire_p4 bp4 vss 4f
cwire_p5 bp5 vss 4f
cwire_n0 bn0 vss 4f
cwire_n1 bn1 vss 4f
cwire_n2 bn2 vss 4f
cwire_n3 bn3 vss 4f
cwire_n4 bn4 vss 4f
cwire_n5 bn5 vss 4f
xshift0 vdd vddh_shift vss bp0 bn0 shifted_p0 shifted_n0 lvlshift
xshift1 vdd vddh_shift vss bp1 bn1 shifted_p1 shifted_n1 lvlshift
xshift2 vdd vddh_shift vss bp2 bn2 shifted_p2 shifted_n2 lvlshift
xshift3 vdd vddh_shift vss bp3 bn3 shifted_p3 shifted_n3 lvlshift
xshift4 vdd vddh_shift vss bp4 bn4 shifted_p4 shifted_n4 lvlshift
xshift5 vdd vddh_shift vss bp5 bn5 shifted_p5 shifted_n5 lvlshift
cload_p0 shifted_p0 vss 5.5f
cload_n0 shifted_n0 vss 5.5f
cload_p1 shifted_p1 vss 5.5f
cload_n1 shifted_n1 vss 5.5f
cload_p2 shifted_p2 vss 5.5f
cload_n2 shifted_n2 vss 5.5f
cload_p3 shifted_p3 vss 5.5f
cload_n3 shifted_n3 vss 5.5f
cload_p4 shifted_p4 vss 5.5f
cload_n4 shifted_n4 vss 5.5f
cload_p5 shifted_p5 vss 5.5f
cload_n5 shifted_n5 vss 5.5f

* POWER GATE
* en_h drives the six combiners' enables, about 20 fF with wire.
xpgate vdd vddh vss en busy rst_n tap1 en_b kick en_h pgate
cenh en_h vss 20f

* A second pgate whose VDDH ramps up with VDD absent
vvdd_off vdd_off 0 0
vvddh_ramp vddh_ramp 0 pwl(0 0 10n {vddh})
xunpowered vdd_off vddh_ramp vss vss vss vss vss en_b_off kick_off en_h_off pgate
cenh_off en_h_off vss 20f

.include spice/ring.spice
.include spice/tailbias.spice

.control
set num_threads=1
save vdd vddh en busy rst_n tap1 en_b kick en_h en_h_off i(vvddh) p0 shifted_p0 shifted_p5 shifted_n0
tran 5p 280n

let half = v(vdd)[0]/2
let halfh = v(vddh)[0]/2
let twake1 = 10n
let tbusy = 80n
let tready = 100n
let tsleep = 130n
let twake2 = 170n
let treset = 230n

* TAP3 FALLING EDGES
* Crossings are interpolated between samples. Every other entry of falls is 1 s, so the
* window tests below ignore it.
let n = length(time)
let before = v(tap1)[0,n-2]
let after = v(tap1)[1,n-1]
let t0 = time[0,n-2]
let t1 = time[1,n-1]
let fall = (before ge half) and (after lt half)
let tcross = t0 + (before - half)*(t1 - t0)/(before - after + (1 - fall))
let falls = fall*tcross + (1 - fall)
let counted = (falls gt 240n) and (falls lt 280n)
let count = mean(counted)*length(counted)
let span = vecmax(falls*counted) - vecmin(falls + (1 - counted))
let ring_mhz = 1e-6*(count - 1)/span
echo "ring frequency at the end, MHz $&ring_mhz"

* WAKE
let tenb = -1
meas tran tenb when v(en_b)=half fall=1 td=$&twake1
let enb_fall_ps = (tenb - twake1)*1e12
let kick_up = -1
let kick_down = -1
meas tran kick_up when v(kick)=half rise=1 td=$&twake1
meas tran kick_down when v(kick)=half fall=1 td=$&twake1
let kick_ps = (kick_down - kick_up)*1e12
let kick_peak = -1
meas tran kick_peak max v(kick) from=$&twake1 to=$&tbusy
let kick_again = 1
meas tran kick_again when v(kick)=half rise=2 td=$&twake1
let tenh = -1
meas tran tenh when v(en_h)=halfh rise=1 td=$&twake1
let wake_enh_ns = (tenh - twake1)*1e9
let counted = (falls gt twake1) and (falls lt tenh)
let wake_edges = mean(counted)*length(counted)
let before = vecmax(falls*(falls lt tenh))
let enh_rise_after_tap1_ps = (tenh - before)*1e12
echo "enb_fall_ps = $&enb_fall_ps"
echo "kick_ps = $&kick_ps"
echo "wake_enh_ns = $&wake_enh_ns"
echo "enh_rise_after_tap1_ps = $&enh_rise_after_tap1_ps"
echo "tap1 falling edges from en to en_h $&wake_edges"
let enb_ok = (tenb gt 0) and (enb_fall_ps lt 500)
let kick_ok = (kick_up gt 0) and (kick_ps gt 250) and (kick_ps lt 800) and (kick_peak gt 0.9*v(vdd)[0]) and (kick_again gt tsleep)
let wake_ok = (tenh gt 0) and (wake_edges eq 4) and (enh_rise_after_tap1_ps gt 0) and (enh_rise_after_tap1_ps lt 1000)
echo "wake_enb_ok = $&enb_ok"
echo "wake_kick_ok = $&kick_ok"
echo "wake_enh_ok = $&wake_ok"
let ihigh = -1
meas tran ihigh avg i(vvddh) from=60n to=78n
let ihigh_ua = -ihigh*1e6
echo "VDDH current with en_h high, uA $&ihigh_ua"

* BUSY
let tbusy_down = -1
let tbusy_up = -1
meas tran tbusy_down when v(en_h)=halfh fall=1 td=$&tbusy
meas tran tbusy_up when v(en_h)=halfh rise=1 td=$&tready
let enb_busy = -1
meas tran enb_busy max v(en_b) from=$&tbusy to=$&tsleep
let counted = (falls gt tbusy) and (falls lt tbusy_down)
let busy_edges = mean(counted)*length(counted)
let busy_align = (tbusy_down - vecmax(falls*(falls lt tbusy_down)))*1e12
let counted = (falls gt tready) and (falls lt tbusy_up)
let ready_edges = mean(counted)*length(counted)
let ready_align = (tbusy_up - vecmax(falls*(falls lt tbusy_up)))*1e12
echo "enh_fall_after_tap1_ps = $&busy_align"
let busy_ok = (tbusy_down gt 0) and (tbusy_down lt tready) and (busy_edges eq 1) and (busy_align lt 1000)
let busy_ok = busy_ok and (tbusy_up gt 0) and (ready_edges eq 1) and (ready_align lt 1000) and (enb_busy lt half)
echo "busy_ok = $&busy_ok"

* POWER-DOWN
let tsleep_enh = -1
let tsleep_enb = -1
meas tran tsleep_enh when v(en_h)=halfh fall=1 td=$&tsleep
meas tran tsleep_enb when v(en_b)=half rise=1 td=$&tsleep
let counted = (falls gt tsleep) and (falls lt tsleep_enh)
let sleep_enh_edges = mean(counted)*length(counted)
let counted = (falls gt tsleep) and (falls lt tsleep_enb)
let sleep_enb_edges = mean(counted)*length(counted)
let sleep_enb_delay = (tsleep_enb - vecmax(falls*(falls lt tsleep_enb)))*1e12
let enh_off = -1
meas tran enh_off max v(en_h) from=$&tsleep_enb to=$&twake2
echo "power-down: edges to en_h $&sleep_enh_edges, to en_b $&sleep_enb_edges"
echo "enb_rise_after_tap1_ps = $&sleep_enb_delay"
* en_h falls on the first tap1 falling edge after en, en_b between the second and the third
let sleep_ok = (tsleep_enh gt 0) and (sleep_enh_edges eq 1) and (sleep_enb_edges eq 2)
let sleep_ok = sleep_ok and (enh_off lt 0.1*v(vddh)[0])
echo "power_down_ok = $&sleep_ok"

* RESET WHILE RUNNING
let enh_before = -1
let enh_reset = -1
let enb_reset = -1
meas tran enh_before find v(en_h) at=$&treset
let tprobe = treset + 2.5n
meas tran enh_reset find v(en_h) at=$&tprobe
meas tran enb_reset find v(en_b) at=$&tprobe
let trelease = treset + 3n
let tagain = -1
meas tran tagain when v(en_h)=halfh rise=1 td=$&trelease
let counted = (falls gt trelease) and (falls lt tagain)
let again_edges = mean(counted)*length(counted)
echo "reset: en_h before $&enh_before during $&enh_reset, en_b during $&enb_reset, edges to release $&again_edges"
let reset_ok = (enh_before gt 0.9*v(vddh)[0]) and (enh_reset lt 0.1*v(vddh)[0]) and (enb_reset gt 0.9*v(vdd)[0])
let reset_ok = reset_ok and (tagain gt 0) and (again_edges eq 4)
echo "reset_ok = $&reset_ok"

* VDD ABSENT
* Judged once VDDH is up. During the 10 ns ramp en_h follows VDDH to about 1.6 V
* for a few ns with this bench's 20 fF load; with the combiners' enables on it, the
* unpowered bench sees at most 0.4 V there and judges the gates themselves.
let enh_unpowered = -1
meas tran enh_unpowered max v(en_h_off) from=15n to=280n
echo "en_h with VDD absent, largest $&enh_unpowered"
let unpowered_ok = enh_unpowered lt 0.1*v(vddh)[0]
echo "unpowered_ok = $&unpowered_ok"
* DRAIN-GATE WINDOW
* Every en_h edge must reach the combiners between P5 rising (CG5 falls, DG rises) and the
* next Pb0 falling (DG falls, CG1 rises). Each margin is taken at the shifter outputs.
let window_ok = 1
let margin_min_ps = 1e6
foreach edge tenh tbusy_down tbusy_up tsleep_enh tagain
  let at = $edge
  let from = at - 5n
  let p5_before = -1
  let pb0_after = -1
  meas tran p5_before when v(shifted_p5)=halfh rise=last from=$&from to=$&at
  meas tran pb0_after when v(shifted_n0)=halfh fall=1 from=$&at
  let early_ps = (at - p5_before)*1e12
  let late_ps = (pb0_after - at)*1e12
  echo "en_h edge $edge: after P5 rising $&early_ps ps, before Pb0 falling $&late_ps ps"
  let window_ok = window_ok and (at gt 0) and (p5_before gt 0) and (pb0_after gt at)
  let margin_min_ps = min(margin_min_ps, min(early_ps, late_ps))
end
echo "window_margin_ps = $&margin_min_ps"
echo "window_ok = $&window_ok"

* SHIFTER PHASE
* P0 must follow the rise of the ring's p0 within a quarter period, so Pk is in phase with pk.
let p0_rise = -1
let shifted_rise = -1
meas tran p0_rise when v(p0)=half rise=1 from=250n
meas tran shifted_rise when v(shifted_p0)=halfh rise=1 from=p0_rise
let p0_to_shifter_ps = (shifted_rise - p0_rise)*1e12
echo "p0_to_shifter_ps = $&p0_to_shifter_ps"
let phase_ok = (p0_rise gt 0) and (p0_to_shifter_ps gt 0) and (p0_to_shifter_ps lt 0.25e12/(ring_mhz*1e6))
echo "phase_ok = $&phase_ok"
.endc
.end

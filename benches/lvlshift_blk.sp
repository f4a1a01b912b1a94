* lvlshift block bench: one shifter from a 250 MHz complementary phase pair

* SUPPLIES
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vvddh_load vddh_load 0 {vddh}
vvss vss 0 0

* PHASE PAIR
* Two PWL sources, each through its own kit inverter, stand in for p_k and n_k of the ring. Each
* drives a tap buffer with its tap inverter and about 20 um of metal 3 and 4, as in ring.
.subckt phaseinv in out vdd vss
* Wide, so its own mismatch stays well below the ring's phase error budget.
xn out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xp out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
.ends
vsource_p source_p 0 pwl(0 {vdd} 0.1n {vdd} 1.95n {vdd} 2.05n 0 3.95n 0 4.05n {vdd} 4.1n {vdd}) r=0.1n
vsource_n source_n 0 pwl(0 0 0.1n 0 1.95n 0 2.05n {vdd} 3.95n {vdd} 4.05n 0 4.1n 0) r=0.1n
xdrive_p source_p tap_p vdd vss phaseinv
xdrive_n source_n tap_n vdd vss phaseinv
xbuffer_p vdd vss tap_p inp tapbuf
xbuffer_n vdd vss tap_n inn tapbuf
xinverter_p vdd vss inp spare_p tapinv
xinverter_n vdd vss inn spare_n tapinv
cwire_inp inp vss 4f
cwire_inn inn vss 4f

* SHIFTER
xshift vdd vddh vss inp inn outp outn lvlshift

* PULSEGEN INPUT LOAD
* One combiner pin and a 20 um run on each output, as in pulsegen.
cwire_outp outp vss 3f
cwire_outn outn vss 3f
xload_p vddh_load vss vddh_load outp vddh_load nand_p comb_and
xload_n vddh_load vss vddh_load vddh_load outn nand_n comb_and
cnand_p nand_p vss 5f
cnand_n nand_n vss 5f

.control
set num_threads=1
save vdd vddh inp inn outp outn xshift.guard_p xshift.guard_n vvddh#branch
tran 2p 22n

let half = v(vdd)[0]/2
let half_high = v(vddh)[0]/2
let failures = 0

* DELAYS
* Edges of the fourth period, after the latch has settled.
let tinr = -1
let tinf = -1
let toutp_r = -1
let toutp_f = -1
let toutn_r = -1
let toutn_f = -1
meas tran tinr when v(inp)=half rise=5
meas tran tinf when v(inp)=half fall=5
meas tran toutp_r when v(outp)=half_high rise=1 from=tinr
meas tran toutn_f when v(outn)=half_high fall=1 from=tinr
meas tran toutp_f when v(outp)=half_high fall=1 from=tinf
meas tran toutn_r when v(outn)=half_high rise=1 from=tinf
if tinr < 0 | tinf < 0 | toutp_r < 0 | toutp_f < 0 | toutn_r < 0 | toutn_f < 0
  let failures = failures + 1
  echo "edge measurement failed"
end

* CROSSING LEVEL
let tcross = -1
meas tran tcross when v(outp)=v(outn) rise=1 from=tinr
let vcross = -1
if tcross > 0
  meas tran vcross find v(outp) at=tcross
end
if vcross < 0
  let failures = failures + 1
  echo "crossing measurement failed"
end

* THIN INPUT STRESS
meas tran guard_peak_p max v(xshift.guard_p) from=2n to=22n
meas tran guard_peak_n max v(xshift.guard_n) from=2n to=22n
let guard_peak = max(guard_peak_p, guard_peak_n)

* POWER FROM VDDH
let current = -1
meas tran current avg vvddh#branch from=6n to=22n

* SWING
meas tran outp_low min v(outp) from=6n to=22n
meas tran outp_high max v(outp) from=6n to=22n

let delay_rise_ps = (toutp_r - tinr)*1e12
let delay_fall_ps = (toutp_f - tinf)*1e12
let skew_rise_ps = (toutn_f - toutp_r)*1e12
let skew_fall_ps = (toutn_r - toutp_f)*1e12
let cross_level_pct = 100*vcross/v(vddh)[0]
let guard_peak_v = guard_peak
let power_uw = -1e6*current*v(vddh)[0]
let swing_pct = 100*(outp_high - outp_low)/v(vddh)[0]
if failures = 0
  print delay_rise_ps delay_fall_ps skew_rise_ps skew_fall_ps cross_level_pct guard_peak_v power_uw swing_pct
end
echo "meas_failures = $&failures"
.endc
.end

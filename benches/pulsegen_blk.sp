* pulsegen block bench: six shifters and pulsegen from twelve ring phases, six 100 fF gates

* SUPPLIES
vvdd vdd 0 {vdd}
vvddh_shift vddh_shift 0 {vddh}
vvddh_pulse vddh_pulse 0 {vddh}
vvss vss 0 0

* RING PHASES
* Twelve PWL sources at 250 MHz, one T/12 apart, each through its own kit inverter. phase_pk rises at
* 2 ns + k T/12, and phase_nk is its complement.
.subckt phaseinv in out vdd vss
* Wide, so its own mismatch stays well below the ring's phase error budget.
xn out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xp out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
.ends
vsource_p0 source_p0 0 pwl(0 {vdd} 0.1n {vdd} 1.95n {vdd} 2.05n 0 3.95n 0 4.05n {vdd} 4.1n {vdd}) r=0.1n td=0.000000n
vsource_n0 source_n0 0 pwl(0 0 0.1n 0 1.95n 0 2.05n {vdd} 3.95n {vdd} 4.05n 0 4.1n 0) r=0.1n td=0.000000n
vsource_p1 source_p1 0 pwl(0 {vdd} 0.1n {vdd} 1.95n {vdd} 2.05n 0 3.95n 0 4.05n {vdd} 4.1n {vdd}) r=0.1n td=0.333333n
vsource_n1 source_n1 0 pwl(0 0 0.1n 0 1.95n 0 2.05n {vdd} 3.95n {vdd} 4.05n 0 4.1n 0) r=0.1n td=0.333333n
vsource_p2 source_p2 0 pwl(0 {vdd} 0.1n {vdd} 1.95n {vdd} 2.05n 0 3.95n 0 4.05n {vdd} 4.1n {vdd}) r=0.1n td=0.666667n
vsource_n2 source_n2 0 pwl(0 0 0.1n 0 1.95n 0 2.05n {vdd} 3.95n {vdd} 4.05n 0 4.1n 0) r=0.1n td=0.666667n
vsource_p3 source_p3 0 pwl(0 {vdd} 0.1n {vdd} 1.95n {vdd} 2.05n 0 3.95n 0 4.05n {vdd} 4.1n {vdd}) r=0.1n td=1.000000n
vsource_n3 source_n3 0 pwl(0 0 0.1n 0 1.95n 0 2.05n {vdd} 3.95n {vdd} 4.05n 0 4.1n 0) r=0.1n td=1.000000n
vsource_p4 source_p4 0 pwl(0 {vdd} 0.1n {vdd} 1.95n {vdd} 2.05n 0 3.95n 0 4.05n {vdd} 4.1n {vdd}) r=0.1n td=1.333333n
vsource_n4 source_n4 0 pwl(0 0 0.1n 0 1.95n 0 2.05n {vdd} 3.95n {vdd} 4.05n 0 4.1n 0) r=0.1n td=1.333333n
vsource_p5 source_p5 0 pwl(0 {vdd} 0.1n {vdd} 1.95n {vdd} 2.05n 0 3.95n 0 4.05n {vdd} 4.1n {vdd}) r=0.1n td=1.666667n
vsource_n5 source_n5 0 pwl(0 0 0.1n 0 1.95n 0 2.05n {vdd} 3.95n {vdd} 4.05n 0 4.1n 0) r=0.1n td=1.666667n
xphase_p0 source_p0 phase_p0 vdd vss phaseinv
xphase_n0 source_n0 phase_n0 vdd vss phaseinv
xphase_p1 source_p1 phase_p1 vdd vss phaseinv
xphase_n1 source_n1 phase_n1 vdd vss phaseinv
xphase_p2 source_p2 phase_p2 vdd vss phaseinv
xphase_n2 source_n2 phase_n2 vdd vss phaseinv
xphase_p3 source_p3 phase_p3 vdd vss phaseinv
xphase_n3 source_n3 phase_n3 vdd vss phaseinv
xphase_p4 source_p4 phase_p4 vdd vss phaseinv
xphase_n4 source_n4 phase_n4 vdd vss phaseinv
xphase_p5 source_p5 phase_p5 vdd vss phaseinv
xphase_n5 source_n5 phase_n5 vdd vss phaseinv

* TAP BUFFERS
* phase_pk and phase_nk stand in for the ring nodes. Each drives a tap buffer as in ring, and
* each buffer output carries its tap inverter and about 20 um of metal 3 and 4 to the shifter.
xbuffer_p0 vdd vss phase_p0 buf_p0 tapbuf
xbuffer_n0 vdd vss phase_n0 buf_n0 tapbuf
xbuffer_p1 vdd vss phase_p1 buf_p1 tapbuf
xbuffer_n1 vdd vss phase_n1 buf_n1 tapbuf
xbuffer_p2 vdd vss phase_p2 buf_p2 tapbuf
xbuffer_n2 vdd vss phase_n2 buf_n2 tapbuf
xbuffer_p3 vdd vss phase_p3 buf_p3 tapbuf
xbuffer_n3 vdd vss phase_n3 buf_n3 tapbuf
xbuffer_p4 vdd vss phase_p4 buf_p4 tapbuf
xbuffer_n4 vdd vss phase_n4 buf_n4 tapbuf
xbuffer_p5 vdd vss phase_p5 buf_p5 tapbuf
xbuffer_n5 vdd vss phase_n5 buf_n5 tapbuf
xinverter_p0 vdd vss buf_p0 spare_p0 tapinv
xinverter_n0 vdd vss buf_n0 spare_n0 tapinv
xinverter_p1 vdd vss buf_p1 spare_p1 tapinv
xinverter_n1 vdd vss buf_n1 spare_n1 tapinv
xinverter_p2 vdd vss buf_p2 spare_p2 tapinv
xinverter_n2 vdd vss buf_n2 spare_n2 tapinv
xinverter_p3 vdd vss buf_p3 spare_p3 tapinv
xinverter_n3 vdd vss buf_n3 spare_n3 tapinv
xinverter_p4 vdd vss buf_p4 spare_p4 tapinv
xinverter_n4 vdd vss buf_n4 spare_n4 tapinv
xinverter_p5 vdd vss buf_p5 spare_p5 tapinv
xinverter_n5 vdd vss buf_n5 spare_n5 tapinv
cwire_p0 buf_p0 vss 4f
cwire_n0 buf_n0 vss 4f
cwire_p1 buf_p1 vss 4f
cwire_n1 buf_n1 vss 4f
cwire_p2 buf_p2 vss 4f
cwire_n2 buf_n2 vss 4f
cwire_p3 buf_p3 vss 4f
cwire_n3 buf_n3 vss 4f
cwire_p4 buf_p4 vss 4f
cwire_n4 buf_n4 vss 4f
cwire_p5 buf_p5 vss 4f
cwire_n5 buf_n5 vss 4f

* GATE ENABLE
* en_h is driven like pgate's output stage. It falls at about the latest time pgate allows, 1.2 ns after
* the ring's n1 rises at 28.33 ns (tap buffer, tap inverter and pgate at ss_cold), which leaves the least
* time for the gating before Pb0 falls after 30 ns.
.subckt enableinv in out vddh vss
xn out in vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xp out in vddh vddh sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
.ends
vsource_en source_en 0 pwl(0 0 29.05n 0 29.15n {vddh})
xenable source_en en_h vddh_pulse vss enableinv

* SHIFTERS
xshift0 vdd vddh_shift vss buf_p0 buf_n0 P0 Pb0 lvlshift
xshift1 vdd vddh_shift vss buf_p1 buf_n1 P1 Pb1 lvlshift
xshift2 vdd vddh_shift vss buf_p2 buf_n2 P2 Pb2 lvlshift
xshift3 vdd vddh_shift vss buf_p3 buf_n3 P3 Pb3 lvlshift
xshift4 vdd vddh_shift vss buf_p4 buf_n4 P4 Pb4 lvlshift
xshift5 vdd vddh_shift vss buf_p5 buf_n5 P5 Pb5 lvlshift

* PULSEGEN AND GATE LOADS
.include spice/pulsegen.spice
xpulsegen vddh_pulse vss en_h P0 P1 P2 P3 P4 P5 Pb0 Pb1 Pb2 Pb3 Pb4 Pb5 cg1 cg2 cg3 cg4 cg5 dg pulsegen
cgate_cg1 cg1 vss 100f
cgate_cg2 cg2 vss 100f
cgate_cg3 cg3 vss 100f
cgate_cg4 cg4 vss 100f
cgate_cg5 cg5 vss 100f
cgate_dg dg vss 100f

.control
set num_threads=1
save vdd vddh_pulse phase_p1 en_h pb0 cg1 cg2 cg3 cg4 cg5 dg vvddh_shift#branch vvddh_pulse#branch
tran 2p 40n

let half_high = v(vddh_pulse)[0]/2
let failures = 0

* EDGES OF ONE PERIOD
* The period starts at the first CG1 rise after 16 ns. DG falls next to CG1 rising, so its
* fall is searched from 1 ns earlier.
let rise1 = -1
meas tran rise1 when v(cg1)=half_high rise=1 from=16n
let start = rise1 - 1e-10
let start_dg = rise1 - 1e-9
foreach k 1 2 3 4 5
  let rise$k = -1
  let fall$k = -1
  meas tran rise$k when v(cg$k)=half_high rise=1 from=start
  let after = rise$k
  meas tran fall$k when v(cg$k)=half_high fall=1 from=after
  if rise$k < 0 | fall$k < 0
    let failures = failures + 1
    echo "cg$k edges not found"
  end
end
let fall_dg = -1
let rise_dg = -1
meas tran fall_dg when v(dg)=half_high fall=1 from=start_dg
let after = fall_dg
meas tran rise_dg when v(dg)=half_high rise=1 from=after
if fall_dg < 0 | rise_dg < 0
  let failures = failures + 1
  echo "dg edges not found"
end

* WIDTHS
let width1_ps = (fall1 - rise1)*1e12
let width2_ps = (fall2 - rise2)*1e12
let width3_ps = (fall3 - rise3)*1e12
let width4_ps = (fall4 - rise4)*1e12
let width5_ps = (fall5 - rise5)*1e12

* SKEW AND OVERLAP OF EACH PAIR
let s_cg1_cg2_ps = (fall1 - rise2)*1e12
let s_cg2_cg3_ps = (fall2 - rise3)*1e12
let s_cg3_cg4_ps = (fall3 - rise4)*1e12
let s_cg4_cg5_ps = (fall4 - rise5)*1e12
let s_cg5_dg_ps = (fall5 - rise_dg)*1e12
let s_dg_cg1_ps = (fall_dg - rise1)*1e12
let overlap_cg1_cg2_ps = max(s_cg1_cg2_ps, 0)
let overlap_cg2_cg3_ps = max(s_cg2_cg3_ps, 0)
let overlap_cg3_cg4_ps = max(s_cg3_cg4_ps, 0)
let overlap_cg4_cg5_ps = max(s_cg4_cg5_ps, 0)
let overlap_cg5_dg_ps = max(s_cg5_dg_ps, 0)
let overlap_dg_cg1_ps = max(s_dg_cg1_ps, 0)

* SWING
* Lowest high level and highest low level over the six outputs, in percent of VDDH.
let high_pct = 200
let low_pct = -100
foreach node cg1 cg2 cg3 cg4 cg5 dg
  meas tran top_$node max v($node) from=12n to=26n
  meas tran bottom_$node min v($node) from=12n to=26n
  let high_pct = min(high_pct, 100*top_$node/v(vddh_pulse)[0])
  let low_pct = max(low_pct, 100*bottom_$node/v(vddh_pulse)[0])
end

* POWER FROM VDDH
* Four whole periods with en_h high.
meas tran current_shift avg vvddh_shift#branch from=10n to=26n
meas tran current_pulse avg vvddh_pulse#branch from=10n to=26n
let power_shift_mw = -1e3*current_shift*v(vddh_pulse)[0]
let power_pulse_mw = -1e3*current_pulse*v(vddh_pulse)[0]
let power_vddh_mw = power_shift_mw + power_pulse_mw

* GATING
* From en_h's fall, while the phases keep running, every CG must stay under 10% of VDDH and DG over 90%.
let half_low = v(vdd)[0]/2
let p1_fall = -1
let enable_fall = -1
let next_pb0_fall = -1
meas tran p1_fall when v(phase_p1)=half_low fall=1 from=27n
meas tran enable_fall when v(en_h)=half_high fall=1 from=26n
meas tran next_pb0_fall when v(pb0)=half_high fall=1 from=enable_fall
if p1_fall < 0 | enable_fall < 0 | next_pb0_fall < 0
  let failures = failures + 1
  echo "gating edges not found"
end
let enable_delay_ps = (enable_fall - p1_fall)*1e12
let enable_lead_ps = (next_pb0_fall - enable_fall)*1e12
meas tran gated_cg1 max v(cg1) from=enable_fall to=40n
meas tran gated_cg2 max v(cg2) from=enable_fall to=40n
meas tran gated_cg3 max v(cg3) from=enable_fall to=40n
meas tran gated_cg4 max v(cg4) from=enable_fall to=40n
meas tran gated_cg5 max v(cg5) from=enable_fall to=40n
meas tran gated_dg min v(dg) from=enable_fall to=40n
let gated_cg = max(max(max(gated_cg1, gated_cg2), max(gated_cg3, gated_cg4)), gated_cg5)
let gated_cg_pct = 100*gated_cg/v(vddh_pulse)[0]
let gated_dg_pct = 100*gated_dg/v(vddh_pulse)[0]
let gated_ok = 0
if gated_cg_pct < 10 & gated_dg_pct > 90
  let gated_ok = 1
end

* WORST OF THE PERIOD
let width_min_ps = min(min(min(width1_ps, width2_ps), min(width3_ps, width4_ps)), width5_ps)
let width_max_ps = max(max(max(width1_ps, width2_ps), max(width3_ps, width4_ps)), width5_ps)
let s_cg_min = min(min(s_cg1_cg2_ps, s_cg2_cg3_ps), min(s_cg3_cg4_ps, s_cg4_cg5_ps))
let s_cg_max = max(max(s_cg1_cg2_ps, s_cg2_cg3_ps), max(s_cg3_cg4_ps, s_cg4_cg5_ps))
let s_min_ps = min(s_cg_min, min(s_cg5_dg_ps, s_dg_cg1_ps))
let s_max_ps = max(s_cg_max, max(s_cg5_dg_ps, s_dg_cg1_ps))

if failures = 0
  print width1_ps width2_ps width3_ps width4_ps width5_ps
  print overlap_cg1_cg2_ps overlap_cg2_cg3_ps overlap_cg3_cg4_ps overlap_cg4_cg5_ps overlap_cg5_dg_ps overlap_dg_cg1_ps
  print s_cg1_cg2_ps s_cg2_cg3_ps s_cg3_cg4_ps s_cg4_cg5_ps s_cg5_dg_ps s_dg_cg1_ps
  print width_min_ps width_max_ps s_min_ps s_max_ps
  print high_pct low_pct power_shift_mw power_pulse_mw power_vddh_mw
  print enable_delay_ps enable_lead_ps gated_cg_pct gated_dg_pct gated_ok
end
echo "meas_failures = $&failures"
.endc
.end

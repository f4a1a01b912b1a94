* loop gain of the current reference

* SUPPLIES
vvdd vdd 0 {vdd}
vvss vss 0 0

* CONTROLS
.subckt benchinv in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1
xp out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.173 nrs=0.173 sa=0 sb=0 sd=0 mult=1 m=1
.ends
ven en 0 {vdd}
xen en en_b vdd vss benchinv

* LOOP BREAK
* The inductor closes the loop for the operating point and opens it for ac, while the
* capacitor injects the test signal at the gain-stage input.
lbreak loop_out loop_in 1e6
cinject inject loop_in 1
vinject inject 0 dc 0 ac 1
xreference vdd vss en_b loop_in loop_out pbias ntail ptail vref

* UNIT ARRAY
* Every unit is on, as at code 63.
xunit0_0 vdd vss pbias vdd ntail dacunit
xunit1_0 vdd vss pbias vdd ntail dacunit
xunit1_1 vdd vss pbias vdd ntail dacunit
xunit2_0 vdd vss pbias vdd ntail dacunit
xunit2_1 vdd vss pbias vdd ntail dacunit
xunit2_2 vdd vss pbias vdd ntail dacunit
xunit2_3 vdd vss pbias vdd ntail dacunit
xunit3_0 vdd vss pbias vdd ntail dacunit
xunit3_1 vdd vss pbias vdd ntail dacunit
xunit3_2 vdd vss pbias vdd ntail dacunit
xunit3_3 vdd vss pbias vdd ntail dacunit
xunit3_4 vdd vss pbias vdd ntail dacunit
xunit3_5 vdd vss pbias vdd ntail dacunit
xunit3_6 vdd vss pbias vdd ntail dacunit
xunit3_7 vdd vss pbias vdd ntail dacunit
xunit4_0 vdd vss pbias vdd ntail dacunit
xunit4_1 vdd vss pbias vdd ntail dacunit
xunit4_2 vdd vss pbias vdd ntail dacunit
xunit4_3 vdd vss pbias vdd ntail dacunit
xunit4_4 vdd vss pbias vdd ntail dacunit
xunit4_5 vdd vss pbias vdd ntail dacunit
xunit4_6 vdd vss pbias vdd ntail dacunit
xunit4_7 vdd vss pbias vdd ntail dacunit
xunit4_8 vdd vss pbias vdd ntail dacunit
xunit4_9 vdd vss pbias vdd ntail dacunit
xunit4_10 vdd vss pbias vdd ntail dacunit
xunit4_11 vdd vss pbias vdd ntail dacunit
xunit4_12 vdd vss pbias vdd ntail dacunit
xunit4_13 vdd vss pbias vdd ntail dacunit
xunit4_14 vdd vss pbias vdd ntail dacunit
xunit4_15 vdd vss pbias vdd ntail dacunit
xunit5_0 vdd vss pbias vdd ntail dacunit
xunit5_1 vdd vss pbias vdd ntail dacunit
xunit5_2 vdd vss pbias vdd ntail dacunit
xunit5_3 vdd vss pbias vdd ntail dacunit
xunit5_4 vdd vss pbias vdd ntail dacunit
xunit5_5 vdd vss pbias vdd ntail dacunit
xunit5_6 vdd vss pbias vdd ntail dacunit
xunit5_7 vdd vss pbias vdd ntail dacunit
xunit5_8 vdd vss pbias vdd ntail dacunit
xunit5_9 vdd vss pbias vdd ntail dacunit
xunit5_10 vdd vss pbias vdd ntail dacunit
xunit5_11 vdd vss pbias vdd ntail dacunit
xunit5_12 vdd vss pbias vdd ntail dacunit
xunit5_13 vdd vss pbias vdd ntail dacunit
xunit5_14 vdd vss pbias vdd ntail dacunit
xunit5_15 vdd vss pbias vdd ntail dacunit
xunit5_16 vdd vss pbias vdd ntail dacunit
xunit5_17 vdd vss pbias vdd ntail dacunit
xunit5_18 vdd vss pbias vdd ntail dacunit
xunit5_19 vdd vss pbias vdd ntail dacunit
xunit5_20 vdd vss pbias vdd ntail dacunit
xunit5_21 vdd vss pbias vdd ntail dacunit
xunit5_22 vdd vss pbias vdd ntail dacunit
xunit5_23 vdd vss pbias vdd ntail dacunit
xunit5_24 vdd vss pbias vdd ntail dacunit
xunit5_25 vdd vss pbias vdd ntail dacunit
xunit5_26 vdd vss pbias vdd ntail dacunit
xunit5_27 vdd vss pbias vdd ntail dacunit
xunit5_28 vdd vss pbias vdd ntail dacunit
xunit5_29 vdd vss pbias vdd ntail dacunit
xunit5_30 vdd vss pbias vdd ntail dacunit
xunit5_31 vdd vss pbias vdd ntail dacunit
cwire_pbias pbias vss 20f
cwire_ntail ntail vss 6f
cwire_ptail ptail vss 6f

* RING TAILS AND HEADERS
vsense drain 0 0.3
xtail0 drain ntail vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.024 nrs=0.024 sa=0 sb=0 sd=0 mult=1 m=1
xtail1 drain ntail vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.024 nrs=0.024 sa=0 sb=0 sd=0 mult=1 m=1
xtail2 drain ntail vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.024 nrs=0.024 sa=0 sb=0 sd=0 mult=1 m=1
xtail3 drain ntail vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.024 nrs=0.024 sa=0 sb=0 sd=0 mult=1 m=1
xtail4 drain ntail vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.024 nrs=0.024 sa=0 sb=0 sd=0 mult=1 m=1
xtail5 drain ntail vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.024 nrs=0.024 sa=0 sb=0 sd=0 mult=1 m=1
vtop top 0 1.2
xhead0 top ptail vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0.012 nrs=0.012 sa=0 sb=0 sd=0 mult=1 m=1
xhead1 top ptail vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0.012 nrs=0.012 sa=0 sb=0 sd=0 mult=1 m=1
xhead2 top ptail vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0.012 nrs=0.012 sa=0 sb=0 sd=0 mult=1 m=1
xhead3 top ptail vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0.012 nrs=0.012 sa=0 sb=0 sd=0 mult=1 m=1
xhead4 top ptail vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0.012 nrs=0.012 sa=0 sb=0 sd=0 mult=1 m=1
xhead5 top ptail vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0.012 nrs=0.012 sa=0 sb=0 sd=0 mult=1 m=1

.control
set num_threads=1
op
let core = v(xreference.vx)
echo "reference vx $&core V"
ac dec 20 1k 10g
let gain = -v(loop_out)/v(loop_in)
let magnitude = db(gain)
let phase = 180/pi*cph(gain)
let dc_gain = magnitude[0]
let unity = 0
meas ac unity when magnitude=0 fall=1
if unity > 0
  meas ac phase_unity find phase at=unity
  let margin = 180 + phase_unity
  let unity_mhz = unity/1e6
  echo "pm_deg = $&margin"
  echo "unity_mhz = $&unity_mhz"
  echo "loop_gain_db = $&dc_gain"
else
  echo "loop gain never crosses 0 dB, dc gain $&dc_gain dB"
end
.endc
.end

* tail current against code, all 64 codes in one transient

.param tstart=100n
.param tstep=40n

* SUPPLIES
vvdd vdd 0 {vdd}
vvss vss 0 0

* CONTROLS
.subckt benchinv in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1
xp out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.173 nrs=0.173 sa=0 sb=0 sd=0 mult=1 m=1
.ends
ven en_src 0 pwl(0 0 1n 0 1.1n {vdd})
xen en_src en_b vdd vss benchinv

* The code bits count up once every tstep, so bit k is a square wave of period 2^(k+1) steps.
vbit0 c0_b 0 pulse({vdd} 0 {tstart+tstep} 0.1n 0.1n {tstep-0.1n} {2*tstep})
vbit1 c1_b 0 pulse({vdd} 0 {tstart+2*tstep} 0.1n 0.1n {2*tstep-0.1n} {4*tstep})
vbit2 c2_b 0 pulse({vdd} 0 {tstart+4*tstep} 0.1n 0.1n {4*tstep-0.1n} {8*tstep})
vbit3 c3_b 0 pulse({vdd} 0 {tstart+8*tstep} 0.1n 0.1n {8*tstep-0.1n} {16*tstep})
vbit4 c4_b 0 pulse({vdd} 0 {tstart+16*tstep} 0.1n 0.1n {16*tstep-0.1n} {32*tstep})
vbit5 c5_b 0 pulse({vdd} 0 {tstart+32*tstep} 0.1n 0.1n {32*tstep-0.1n} {64*tstep})
xbit0 c0_b c0 vdd vss benchinv
xbit1 c1_b c1 vdd vss benchinv
xbit2 c2_b c2 vdd vss benchinv
xbit3 c3_b c3 vdd vss benchinv
xbit4 c4_b c4 vdd vss benchinv
xbit5 c5_b c5 vdd vss benchinv

* TAIL BIAS
xbias vdd vss en_b vss c0 c1 c2 c3 c4 c5 ntail ptail tailbias
.include spice/tailbias.spice

* RING TAILS AND HEADERS
* Tail drains sit at a typical pair source voltage, so the current is read in one source.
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
* Trapezoidal integration rings on the bias lines after a code change and spoils the samples.
option method=gear
save vsense#branch
let start = 100n
let step = 40n
* The step is capped so that a sample never interpolates across a code change.
tran 0.5n 2.7u 0 2n

* SAMPLE EACH CODE
* Each code is read 2 ns before the next count, after the mirror has settled.
let tail = vector(64)
let c = 0
let failed = 0
while c < 64
  let sample_time = start + (c + 1)*step - 2n
  let current = 0
  meas tran current find i(vsense) at=$&sample_time
  if current = 0
    let failed = failed + 1
  end
  let tail[c] = -current
  let c = c + 1
end

* SMALLEST STEP
let smallest = 1e3
let c = 0
while c < 63
  let change = 100*(tail[c+1] - tail[c])/tail[c]
  if change < smallest
    let smallest = change
  end
  let c = c + 1
end
let code0_ua = 1e6*tail[0]
let code63_ua = 1e6*tail[63]
if failed = 0
  echo "min_step_pct = $&smallest"
  echo "tail_code0_ua = $&code0_ua"
  echo "tail_code63_ua = $&code63_ua"
else
  echo "dac bench failed to read $&failed codes"
end
.endc
.end

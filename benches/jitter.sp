* tail-current noise of the ring at a fixed code, for the jitter estimate

.param code=25

* SUPPLIES
* ac 1 makes vvdd the noise analysis' input source
vvdd vdd 0 {vdd} ac 1
vvss vss 0 0

* CONTROLS
.include benches/drivers.cir
ven en_drive 0 {vdd}
xen en_drive en_b vdd vss benchinv

* DEVICE UNDER TEST
xbias vdd vss en_b vss c0 c1 c2 c3 c4 c5 ntail ptail tailbias

* RING TAILS AND HEADERS
* The six tails share one drain node, so the sense current is their sum. Its noise
* reaches v(sense) through a noiseless transresistance of 1 kohm.
vsense drain 0 0.3
hsense sense 0 vsense 1k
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

.include spice/tailbias.spice

.control
set num_threads=1
* the reference needs gmin stepping, and the noise analysis repeats the operating point
option itl1=1000 gminsteps=20
op
let tail_ua = 1e6*i(vsense)
echo "tail_ua = $&tail_ua"
* from a 10 us burst to half the ring frequency
noise v(sense) vvdd dec 20 100k 125meg
setplot noise2
let noise_na = 1e9*onoise_total/1e3
echo "tail_noise_na = $&noise_na"
.endc
.end

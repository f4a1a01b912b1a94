* power-down current of sictap_core with clk_ref running

.param code=32

* SUPPLIES
* Bench drivers have their own supply, so idd counts the macro and its isolation cell alone.
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vbench vdd_bench 0 {vdd}
vvss vss 0 0

* STIMULI
.subckt drive in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1
xp out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.173 nrs=0.173 sa=0 sb=0 sd=0 mult=1 m=1
.ends
ven en_pwl 0 {vdd}
xen en_pwl en vdd_bench vss drive
vbusy busy_pwl 0 {vdd}
xbusy busy_pwl busy vdd_bench vss drive
vrst rst_pwl 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0)
xrst rst_pwl rst_n vdd_bench vss drive
vrange range_pwl 0 {vdd}
xrange range_pwl range vdd_bench vss drive
vbit0 bit0_pwl 0 {vdd*(1-(floor(code/1)-2*floor(code/2)))}
vbit1 bit1_pwl 0 {vdd*(1-(floor(code/2)-2*floor(code/4)))}
vbit2 bit2_pwl 0 {vdd*(1-(floor(code/4)-2*floor(code/8)))}
vbit3 bit3_pwl 0 {vdd*(1-(floor(code/8)-2*floor(code/16)))}
vbit4 bit4_pwl 0 {vdd*(1-(floor(code/16)-2*floor(code/32)))}
vbit5 bit5_pwl 0 {vdd*(1-(floor(code/32)-2*floor(code/64)))}
xbit0 bit0_pwl c0 vdd_bench vss drive
xbit1 bit1_pwl c1 vdd_bench vss drive
xbit2 bit2_pwl c2 vdd_bench vss drive
xbit3 bit3_pwl c3 vdd_bench vss drive
xbit4 bit4_pwl c4 vdd_bench vss drive
xbit5 bit5_pwl c5 vdd_bench vss drive

* REFERENCE CLOCK
* 15.625 MHz through a kit inverter into the always-on isolation cell, held by SLEEP.
vclk clk_pwl 0 pulse(0 {vdd} 5n 100p 100p 31.9n 64n)
xclk clk_pwl clk_ref vdd_bench vss drive
xsleep en sleep vdd_bench vss drive
xiso clk_ref sleep vss vss vdd vdd clk_gated sky130_fd_sc_hd__lpflow_inputiso0p_1
cclk_gated clk_gated vss 5f

* DEVICE UNDER TEST
xcore vdd vddh vss en busy rst_n range c0 c1 c2 c3 c4 c5 ring_clk cg1 cg2 cg3 cg4 cg5 dg sictap_core

* LOADS
cgate1 cg1 vss 100f
cgate2 cg2 vss 100f
cgate3 cg3 vss 100f
cgate4 cg4 vss 100f
cgate5 cg5 vss 100f
cdrain dg vss 100f
cload_clk ring_clk vss 5f

.include spice/sictap_core.spice
.include spice/pulsegen.spice
.include spice/tailbias.spice

.control
set num_threads=1
save vdd vddh cg1 cg2 cg3 cg4 cg5 dg clk_ref i(vvdd) i(vvddh)
tran 20p 600n

let supply = -(i(vvdd) + i(vvddh))
let idd = -1
meas tran idd avg supply from=500n to=600n
let idd_ua = idd*1e6
echo "idd_ua = $&idd_ua"
let idd_core = -1
let idd_gate = -1
meas tran idd_core avg i(vvdd) from=500n to=600n
meas tran idd_gate avg i(vvddh) from=500n to=600n
let core_ua = -idd_core*1e6
let gate_ua = -idd_gate*1e6
echo "VDD share in uA $&core_ua, VDDH share in uA $&gate_ua"

let last = length(time) - 1
let level1 = v(cg1)[last]
let level2 = v(cg2)[last]
let level3 = v(cg3)[last]
let level4 = v(cg4)[last]
let level5 = v(cg5)[last]
let level_dg = v(dg)[last]
echo "power-down levels in V: cg1 $&level1 cg2 $&level2 cg3 $&level3 cg4 $&level4 cg5 $&level5 dg $&level_dg"
.endc
.end

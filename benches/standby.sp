* power-down current of sictap_core and its trim logic, code in retention

.param code=32

* SUPPLIES
* The kit inverters of drivers.cir run from node vdd, which is the bench's own supply
* here, so idd counts the macro on vdd_macro and vddh alone.
vvdd_macro vdd_macro 0 {vdd}
vvddh vddh 0 {vddh}
vvdd vdd 0 {vdd}
vvss vss 0 0

* STIMULI
* The logic drives the code, so the code drivers of drivers.cir are left open.
* The macro starts in reset with en high, is released at 3 ns and is powered down at
* 10 ns. Starting in reset also lets the operating point converge faster.
.include benches/drivers.cir
ven en_drive 0 pwl(0 0 10n 0 10.05n {vdd})
xen en_drive en vdd vss benchinv
vrst rst_drive 0 pwl(0 {vdd} 3n {vdd} 3.05n 0)
xrst rst_drive rst_n vdd vss benchinv
vstart start_drive 0 {vdd}
xstart start_drive start vdd vss benchinv
vrange range_drive 0 {vdd}
xrange range_drive range vdd vss benchinv

* REFERENCE CLOCK
* 15.625 MHz, running through power-down into the logic's isolation cell.
vclk clk_drive 0 pulse({vdd} 0 5n 100p 100p 31.9n 64n)
xclk clk_drive clk_ref vdd vss benchinv

* DEVICE UNDER TEST
xcore vdd_macro vddh vss en busy rst_n range code0 code1 code2 code3 code4 code5 ring_clk
+ cg1 cg2 cg3 cg4 cg5 dg sictap_core
xlogic vdd_macro vss clk_ref rst_n start en range ring_clk code0 code1 code2 code3 code4 code5
+ busy done error sictap_trim

* LOADS
cgate1 cg1 vss 100f
cgate2 cg2 vss 100f
cgate3 cg3 vss 100f
cgate4 cg4 vss 100f
cgate5 cg5 vss 100f
cdrain dg vss 100f

.include spice/sictap_core.spice
.include spice/pulsegen.spice
.include spice/tailbias.spice
.include build/logic/sictap_trim.spice

.control
set num_threads=1
save vdd cg1 cg2 cg3 cg4 cg5 dg code0 code1 code2 code3 code4 code5 busy done error i(vvdd_macro) i(vvddh)
* A 1 ns step limit let the retained code flip at power-down entry. 0.2 ns gives the
* same current as 0.1 ns within 0.01%.
tran 0.2n 600n

let supply = -(i(vvdd_macro) + i(vvddh))
let idd = -1
meas tran idd avg supply from=500n to=600n
let idd_ua = idd*1e6
echo "idd_ua = $&idd_ua"
let idd_core = -1
let idd_gate = -1
meas tran idd_core avg i(vvdd_macro) from=500n to=600n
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

* RETENTION
* Reset leaves code 32 in retention with busy, done and error low.
let half = v(vdd)[last]/2
let retained = -1
let flags = -1
let retained = (v(code0)[last] gt half) + 2*(v(code1)[last] gt half) + 4*(v(code2)[last] gt half) + 8*(v(code3)[last] gt half) + 16*(v(code4)[last] gt half) + 32*(v(code5)[last] gt half)
let flags = (v(busy)[last] gt half) + (v(done)[last] gt half) + (v(error)[last] gt half)
echo "retained_code = $&retained"
echo "retention_flags = $&flags"
.endc
.end

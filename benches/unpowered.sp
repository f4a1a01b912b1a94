* sictap_core with VDD absent, ramping up, and removed while running

.param code=32

* SUPPLIES
* VDDH comes up first with VDD absent. VDD then ramps up under reset, the macro
* wakes, and VDD is removed again over 30 ns while the gates pulse. The macro
* runs for 70 ns first, so the ring's slowest corner has left power-down.
.param tvddh=5n tvdd_up=60n treset=90n twake=100n tvdd_down=170n
vvdd vdd 0 pwl(0 0 {tvdd_up} 0 {tvdd_up+10n} {vdd} {tvdd_down} {vdd} {tvdd_down+30n} 0)
vvddh vddh 0 pwl(0 0 {tvddh} 0 {tvddh+10n} {vddh})
vvss vss 0 0

.include benches/drivers.cir

* CONTROLS
* rst_n is held low while VDD ramps, as a power-on reset would hold it.
ven en_drive 0 pwl(0 {vdd} {twake} {vdd} {twake+50p} 0)
xen en_drive en vdd vss benchinv
vrst rst_drive 0 pwl(0 {vdd} {treset} {vdd} {treset+50p} 0)
xrst rst_drive rst_n vdd vss benchinv
vbusy busy_drive 0 {vdd}
xbusy busy_drive busy vdd vss benchinv

* DEVICE UNDER TEST
xcore vdd vddh vss en busy rst_n vss c0 c1 c2 c3 c4 c5 ring_clk cg1 cg2 cg3 cg4 cg5 dg sictap_core
.include spice/tailbias.spice
.include spice/pulsegen.spice
.include spice/sictap_core.spice

* LOADS
cgate1 cg1 vss 100f
cgate2 cg2 vss 100f
cgate3 cg3 vss 100f
cgate4 cg4 vss 100f
cgate5 cg5 vss 100f
cdrain dg vss 100f
cload_clk ring_clk vss 5f

* The trapezoidal rule stops with "timestep too small" on the reference's MOS
* capacitor when VDD starts to fall, so this bench integrates with gear. With the
* drawn core gear needs the tighter truncation check too (trtol=1), or it stops
* the same way at ss_hot.
.option method=gear trtol=1

.control
set num_threads=1
save vdd vddh xcore.en_h cg1 cg2 cg3 cg4 cg5 dg
* Only levels are judged here, so a 50 ps step limit is enough.
tran 50p 285n

let top = vddh[length(vddh)-1]

* UNPOWERED WINDOWS
* VDDH ramping and up with VDD absent (0 to 60 ns), VDD ramping under reset until
* en (60 to 100 ns), and from 10 ns after VDD reaches zero again (185 to 260 ns).
* en_h and DG are judged once VDDH is up, the collection gates throughout.
meas tran enh_a max xcore.en_h from=20n to=60n
meas tran enh_b max xcore.en_h from=60n to=100n
meas tran enh_c max xcore.en_h from=210n to=285n
let enh_max = max(max(enh_a, enh_b), enh_c)
let cg_max = 0
foreach gate cg1 cg2 cg3 cg4 cg5
  meas tran top_a max $gate from=0 to=60n
  meas tran top_b max $gate from=60n to=100n
  meas tran top_c max $gate from=210n to=285n
  let cg_max = max(cg_max, max(max(top_a, top_b), top_c))
end
meas tran dg_a min dg from=20n to=60n
meas tran dg_b min dg from=60n to=100n
meas tran dg_c min dg from=210n to=285n
let dg_min = min(min(dg_a, dg_b), dg_c)

* RUNNING BEFORE VDD IS REMOVED
* en_h must be high here, or the removal case tests nothing.
meas tran enh_running find xcore.en_h at=165n

let enh_max_pct = 100*enh_max/top
let cg_max_pct = 100*cg_max/top
let dg_min_pct = 100*dg_min/top
let running_enh_pct = 100*enh_running/top
print enh_max_pct cg_max_pct dg_min_pct running_enh_pct
.endc
.end

* sictap_core with its gate loads

.param code=32

* SUPPLIES
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vvss vss 0 0

.param busy_level=0
.param range_level=0
* en edges: rise0, then falls and rises in pairs; unused ones lie past the run
.param rise0=2n fall1=10u rise1=10.1u fall2=10.2u rise2=10.3u fall3=10.4u rise3=10.5u

* CONTROLS
* Each source is the complement of its input, inverted again by the driver.
ven en_drive 0 pwl(0 {vdd} {rise0} {vdd} {rise0+50p} 0
+ {fall1} 0 {fall1+50p} {vdd} {rise1} {vdd} {rise1+50p} 0
+ {fall2} 0 {fall2+50p} {vdd} {rise2} {vdd} {rise2+50p} 0
+ {fall3} 0 {fall3+50p} {vdd} {rise3} {vdd} {rise3+50p} 0)
xen en_drive en vdd vss benchinv
vrst rst_drive 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)
xrst rst_drive rst_n vdd vss benchinv
vbusy busy_drive 0 {vdd-busy_level}
xbusy busy_drive busy vdd vss benchinv
vrange range_drive 0 {vdd-range_level}
xrange range_drive range vdd vss benchinv

* DEVICE UNDER TEST
xcore vdd vddh vss en busy rst_n range c0 c1 c2 c3 c4 c5 ring_clk cg1 cg2 cg3 cg4 cg5 dg sictap_core

* LOADS
* Each gate and its bump, as the specification's 100 fF bench model.
cgate1 cg1 vss 100f
cgate2 cg2 vss 100f
cgate3 cg3 vss 100f
cgate4 cg4 vss 100f
cgate5 cg5 vss 100f
cdrain dg vss 100f
cload_clk ring_clk vss 5f

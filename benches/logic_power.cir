* trim logic on the kit's cells, idle with the ring running

.param period=4n
* The code drivers of drivers.cir are left open, because the logic drives the code.
.param code=32

* With about 6700 kit transistors the run is slow, so KLU and device bypass are used.
* Neither moved the logic's power by 0.1% in trial runs.
.options klu bypass=1

* SUPPLIES
* The logic and its clock inverter have a supply of their own, so idd counts them alone.
vvdd vdd 0 {vdd}
vvdd_logic vdd_logic 0 {vdd}
vvss vss 0 0

* CONTROLS
* Reset is released at 3 ns with en high and start low, which leaves the search idle
* as it is after a search, while the gates run.
ven en_drive 0 0
xen en_drive en vdd vss benchinv
vrst rst_drive 0 pwl(0 {vdd} 3n {vdd} 3.05n 0)
xrst rst_drive rst_n vdd vss benchinv
vstart start_drive 0 {vdd}
xstart start_drive start vdd vss benchinv
vrange range_drive 0 {vdd}
xrange range_drive range vdd vss benchinv

* CLOCKS
* clk_ref rises at 5 ns and every 64 ns after. ring_clk comes from a tap buffer's
* edge through the macro's tap inverter on the logic's supply, so the charge into the
* logic's clock pins is counted.
vclk clk_drive 0 pulse({vdd} 0 5n 100p 100p 31.9n 64n)
xclk clk_drive clk_ref vdd vss benchinv
vtap tap 0 pulse(0 {vdd} 1n 50p 50p {period/2-50p} {period})
xtapinv vdd_logic vss tap ring_clk tapinv

* DEVICE UNDER TEST
* The error output gets another name, because ngspice lists the nodes at the operating
* point and the session takes a line that begins with "error" for a failure.
xlogic vdd_logic vss clk_ref rst_n start en range ring_clk code0 code1 code2 code3 code4 code5
+ busy done search_error sictap_trim

* LOADS
* The code inputs of the tail bias and pgate's busy input, with their wires
ccode0 code0 vss 2f
ccode1 code1 vss 2f
ccode2 code2 vss 2f
ccode3 code3 vss 2f
ccode4 code4 vss 2f
ccode5 code5 vss 2f
cbusy busy vss 2f

* ring and tail bias for the trim search

.param code=32

* SUPPLIES
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vvss vss 0 0

* ENABLE AND KICK
ven en_drive 0 pwl(0 0 1n 0 1.05n {vdd})
xen en_drive en_b vdd vss benchinv
vkick kick_drive 0 pwl(0 {vdd} 1.2n {vdd} 1.25n 0 1.7n 0 1.75n {vdd})
xkick kick_drive kick vdd vss benchinv

* DEVICE UNDER TEST
xbias vdd vss en_b vss c0 c1 c2 c3 c4 c5 ntail ptail tailbias
xphase vdd vddh vss ntail ptail en_b kick P0 P1 P2 P3 P4 P5 Pb0 Pb1 Pb2 Pb3 Pb4 Pb5 ring_clk tap1 phasegen

* LOADS
* Combiner inputs, about 2.5 fF each, stand in for pulsegen. ring_clk and tap1
* drive one flop clock or one gate input of the logic with its wire.
cload_P0 P0 vss 2.5f
cload_P1 P1 vss 2.5f
cload_P2 P2 vss 2.5f
cload_P3 P3 vss 2.5f
cload_P4 P4 vss 2.5f
cload_P5 P5 vss 2.5f
cload_Pb0 Pb0 vss 2.5f
cload_Pb1 Pb1 vss 2.5f
cload_Pb2 Pb2 vss 2.5f
cload_Pb3 Pb3 vss 2.5f
cload_Pb4 Pb4 vss 2.5f
cload_Pb5 Pb5 vss 2.5f
cload_clk ring_clk vss 5f
cload_tap1 tap1 vss 5f

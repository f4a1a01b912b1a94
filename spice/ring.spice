.subckt ring VDD VSS ntail ptail en_b kick p0 p1 p2 p3 p4 p5 n0 n1 n2 n3 n4 n5 bp0 bp1 bp2 bp3 bp4 bp5 bn0 bn1 bn2 bn3 bn4 bn5 ring_clk tap1

* STAGES
* The loop crosses once, at the input of stage 0.
xstage0 VDD VSS ntail ptail en_b VSS kick n5 p5 p0 n0 dcvsl
xstage1 VDD VSS ntail ptail en_b VSS VSS p0 n0 p1 n1 dcvsl
xstage2 VDD VSS ntail ptail en_b VSS VSS p1 n1 p2 n2 dcvsl
xstage3 VDD VSS ntail ptail en_b VSS VSS p2 n2 p3 n3 dcvsl
xstage4 VDD VSS ntail ptail en_b VSS VSS p3 n3 p4 n4 dcvsl
xstage5 VDD VSS ntail ptail en_b VSS VSS p4 n4 p5 n5 dcvsl

* TAP BUFFERS
* Every ring node carries one buffer input and nothing else outside its stages.
xbuffer_p0 VDD VSS p0 bp0 tapbuf
xbuffer_p1 VDD VSS p1 bp1 tapbuf
xbuffer_p2 VDD VSS p2 bp2 tapbuf
xbuffer_p3 VDD VSS p3 bp3 tapbuf
xbuffer_p4 VDD VSS p4 bp4 tapbuf
xbuffer_p5 VDD VSS p5 bp5 tapbuf
xbuffer_n0 VDD VSS n0 bn0 tapbuf
xbuffer_n1 VDD VSS n1 bn1 tapbuf
xbuffer_n2 VDD VSS n2 bn2 tapbuf
xbuffer_n3 VDD VSS n3 bn3 tapbuf
xbuffer_n4 VDD VSS n4 bn4 tapbuf
xbuffer_n5 VDD VSS n5 bn5 tapbuf

* TAP INVERTERS
* Each buffer drives its shifter and one of these, so all twelve see one load. The
* inverters on n0 and n1 give ring_clk and tap1 in phase with p0 and p1; pgate
* switches en_h on tap1 falling (7T/12, inside the drain-gate window).
xinverter_p0 VDD VSS bp0 spare_p0 tapinv
xinverter_p1 VDD VSS bp1 spare_p1 tapinv
xinverter_p2 VDD VSS bp2 spare_p2 tapinv
xinverter_p3 VDD VSS bp3 spare_p3 tapinv
xinverter_p4 VDD VSS bp4 spare_p4 tapinv
xinverter_p5 VDD VSS bp5 spare_p5 tapinv
xinverter_n0 VDD VSS bn0 ring_clk tapinv
xinverter_n1 VDD VSS bn1 tap1 tapinv
xinverter_n2 VDD VSS bn2 spare_n2 tapinv
xinverter_n3 VDD VSS bn3 spare_n3 tapinv
xinverter_n4 VDD VSS bn4 spare_n4 tapinv
xinverter_n5 VDD VSS bn5 spare_n5 tapinv
.ends

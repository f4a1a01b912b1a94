.subckt ring VDD VSS ntail ptail en_b kick p0 p1 p2 p3 p4 p5 n0 n1 n2 n3 n4 n5 ring_clk tap1

* STAGES
* The loop crosses once, at the input of stage 0.
xstage0 VDD VSS ntail ptail en_b VSS kick n5 p5 p0 n0 dcvsl
xstage1 VDD VSS ntail ptail en_b VSS VSS p0 n0 p1 n1 dcvsl
xstage2 VDD VSS ntail ptail en_b VSS VSS p1 n1 p2 n2 dcvsl
xstage3 VDD VSS ntail ptail en_b VSS VSS p2 n2 p3 n3 dcvsl
xstage4 VDD VSS ntail ptail en_b VSS VSS p3 n3 p4 n4 dcvsl
xstage5 VDD VSS ntail ptail en_b VSS VSS p4 n4 p5 n5 dcvsl

* TAP BUFFERS
* pgate switches en_h on p1 falling (7T/12). With its 0.6 to 1.1 ns of delay the
* edge then lands inside the drain-gate window (5T/12 to T) at every corner, where
* p3 falling put it on CG1's rise at ss_cold.
xbuffer_p0 VDD VSS p0 ring_clk tapbuf
xbuffer_p1 VDD VSS p1 tap1 tapbuf
xbuffer_p2 VDD VSS p2 spare_p2 tapbuf
xbuffer_p3 VDD VSS p3 spare_p3 tapbuf
xbuffer_p4 VDD VSS p4 spare_p4 tapbuf
xbuffer_p5 VDD VSS p5 spare_p5 tapbuf
xbuffer_n0 VDD VSS n0 spare_n0 tapbuf
xbuffer_n1 VDD VSS n1 spare_n1 tapbuf
xbuffer_n2 VDD VSS n2 spare_n2 tapbuf
xbuffer_n3 VDD VSS n3 spare_n3 tapbuf
xbuffer_n4 VDD VSS n4 spare_n4 tapbuf
xbuffer_n5 VDD VSS n5 spare_n5 tapbuf
.ends

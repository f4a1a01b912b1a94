v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -400 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -300 -380 0 0 {name=p_VSS lab=VSS}
C {devices/ipin.sym} -300 -360 0 0 {name=p_in lab=in}
C {devices/opin.sym} -300 -340 0 0 {name=p_out lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=Mn W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 0 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l2 lab=out}
C {devices/lab_pin.sym} 120 30 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 120 0 0 0 {name=l4 lab=VSS}
T {same input as the tap buffer's first stage} 140 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=Mp W=0.84 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 0 0 0 {name=l5 lab=in}
C {devices/lab_pin.sym} 320 30 0 0 {name=l6 lab=out}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=VDD}
T {Smallest devices, so it adds about 2 fF to its buffer. 65 ps at tt and 105 ps at ss_cold into ring_clk or tap1} 340 -60 0 0 0.2 0.2 {}

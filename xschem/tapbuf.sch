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
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=Mfirstn W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 0 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l2 lab=mid}
C {devices/lab_pin.sym} 120 30 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 120 0 0 0 {name=l4 lab=VSS}
T {twice the smallest inverter: its threshold mismatch against the slow ring edge set 7.7 ps of interval sigma at 0.42/0.84, 3.0 ps here, for 1.4 fF more on the ring node} 140 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=Mfirstp W=1.68 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 0 0 0 {name=l5 lab=in}
C {devices/lab_pin.sym} 320 30 0 0 {name=l6 lab=mid}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=VDD}
T {PMOS at L=0.2, so the off device leaks little at ff 85 C} 340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=Msecondn W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 0 0 0 {name=l9 lab=mid}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l10 lab=out}
C {devices/lab_pin.sym} 520 30 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 520 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=Msecondp W=2.52 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 0 0 0 {name=l13 lab=mid}
C {devices/lab_pin.sym} 720 30 0 0 {name=l14 lab=out}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 720 0 0 0 {name=l16 lab=VDD}
T {1.5 times the first stage for about 11 fF: shifter Minp 2.5/0.15, one tap inverter, 4 fF of wire.
A wider stage loads the first, which sets the mismatch.} 540 60 0 0 0.2 0.2 {}

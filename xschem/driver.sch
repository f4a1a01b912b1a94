v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -400 0 0 {name=p_VDDH lab=VDDH}
C {devices/iopin.sym} -300 -380 0 0 {name=p_VSS lab=VSS}
C {devices/ipin.sym} -300 -360 0 0 {name=p_in lab=in}
C {devices/opin.sym} -300 -340 0 0 {name=p_out lab=out}
T {STAGE 1} 100 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 0 0 0 {name=Mn1 W=4.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 80 0 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l2 lab=stage1}
C {devices/lab_pin.sym} 120 30 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 120 0 0 0 {name=l4 lab=VSS}
T {W=4.0, stronger than usual so the CG fall keeps pace with the rise} 140 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 0 0 0 {name=Mp1 W=4.7 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 0 0 0 {name=l5 lab=in}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l6 lab=VDDH}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=stage1}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=VDDH}
T {W=4.7} 340 -60 0 0 0.2 0.2 {}
T {STAGE 2} 100 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 250 0 0 {name=Mn2 W=6.1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 80 250 0 0 {name=l9 lab=stage1}
C {devices/lab_pin.sym} 120 220 0 0 {name=l10 lab=stage2}
C {devices/lab_pin.sym} 120 280 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 120 250 0 0 {name=l12 lab=VSS}
T {W=6.1} 140 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 250 0 0 {name=Mp2 W=16.4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 250 0 0 {name=l13 lab=stage1}
C {devices/lab_pin.sym} 320 220 0 0 {name=l14 lab=VDDH}
C {devices/lab_pin.sym} 320 280 0 0 {name=l15 lab=stage2}
C {devices/lab_pin.sym} 320 250 0 0 {name=l16 lab=VDDH}
T {W=16.4} 340 190 0 0 0.2 0.2 {}
T {STAGE 3} 100 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 500 0 0 {name=Mn3 W=14.9 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 80 500 0 0 {name=l17 lab=stage2}
C {devices/lab_pin.sym} 120 470 0 0 {name=l18 lab=out}
C {devices/lab_pin.sym} 120 530 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 120 500 0 0 {name=l20 lab=VSS}
T {W=14.9 pulls the gate low} 140 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 500 0 0 {name=Mp3 W=22.6 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 500 0 0 {name=l21 lab=stage2}
C {devices/lab_pin.sym} 320 470 0 0 {name=l22 lab=VDDH}
C {devices/lab_pin.sym} 320 530 0 0 {name=l23 lab=out}
C {devices/lab_pin.sym} 320 500 0 0 {name=l24 lab=VDDH}
T {W=22.6 sized for the 100 fF gate} 340 440 0 0 0.2 0.2 {}

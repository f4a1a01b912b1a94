v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -400 0 0 {name=p_VDDH lab=VDDH}
C {devices/iopin.sym} -300 -380 0 0 {name=p_VSS lab=VSS}
C {devices/ipin.sym} -300 -360 0 0 {name=p_en_h lab=en_h}
C {devices/ipin.sym} -300 -340 0 0 {name=p_a lab=a}
C {devices/ipin.sym} -300 -320 0 0 {name=p_b lab=b}
C {devices/opin.sym} -300 -300 0 0 {name=p_out_b lab=out_b}
T {PULL-DOWN STACK} 100 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 0 0 0 {name=Mna W=6.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 80 0 0 0 {name=l1 lab=a}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l2 lab=out_b}
C {devices/lab_pin.sym} 120 30 0 0 {name=l3 lab=stack_a}
C {devices/lab_pin.sym} 120 0 0 0 {name=l4 lab=VSS}
T {W=6.0 series pair sets the CG rise} 140 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 0 0 0 {name=Mnb W=6.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 0 0 0 {name=l5 lab=b}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l6 lab=stack_a}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=stack_b}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
T {W=6.0 matches Mna} 340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 0 0 0 {name=Mnen W=14.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 480 0 0 0 {name=l9 lab=en_h}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l10 lab=stack_b}
C {devices/lab_pin.sym} 520 30 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 520 0 0 0 {name=l12 lab=VSS}
T {W=14.0 static, wide to drop little} 540 -60 0 0 0.2 0.2 {}
T {PULL-UP} 100 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 250 0 0 {name=Mpa W=6.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 80 250 0 0 {name=l13 lab=a}
C {devices/lab_pin.sym} 120 220 0 0 {name=l14 lab=VDDH}
C {devices/lab_pin.sym} 120 280 0 0 {name=l15 lab=out_b}
C {devices/lab_pin.sym} 120 250 0 0 {name=l16 lab=VDDH}
T {W=6.0 matches Mpb} 140 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 250 0 0 {name=Mpb W=6.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 250 0 0 {name=l17 lab=b}
C {devices/lab_pin.sym} 320 220 0 0 {name=l18 lab=VDDH}
C {devices/lab_pin.sym} 320 280 0 0 {name=l19 lab=out_b}
C {devices/lab_pin.sym} 320 250 0 0 {name=l20 lab=VDDH}
T {W=6.0 sets the CG fall} 340 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 250 0 0 {name=Mpen W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 480 250 0 0 {name=l21 lab=en_h}
C {devices/lab_pin.sym} 520 220 0 0 {name=l22 lab=VDDH}
C {devices/lab_pin.sym} 520 280 0 0 {name=l23 lab=out_b}
C {devices/lab_pin.sym} 520 250 0 0 {name=l24 lab=VDDH}
T {W=0.42 holds out_b high while gated} 540 190 0 0 0.2 0.2 {}
T {PIN CAPACITANCE DUMMIES} 100 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 500 0 0 {name=Mdummyan W=1.25 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 80 500 0 0 {name=l25 lab=a}
C {devices/lab_pin.sym} 120 470 0 0 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 120 530 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 120 500 0 0 {name=l28 lab=VSS}
T {W=1.25 pads the pin to comb_or} 140 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 500 0 0 {name=Mdummyap W=1.25 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 500 0 0 {name=l29 lab=a}
C {devices/lab_pin.sym} 320 470 0 0 {name=l30 lab=VDDH}
C {devices/lab_pin.sym} 320 530 0 0 {name=l31 lab=VDDH}
C {devices/lab_pin.sym} 320 500 0 0 {name=l32 lab=VDDH}
T {W=1.25 pads the pin to comb_or} 340 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 500 0 0 {name=Mdummybn W=1.25 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 480 500 0 0 {name=l33 lab=b}
C {devices/lab_pin.sym} 520 470 0 0 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 520 530 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 520 500 0 0 {name=l36 lab=VSS}
T {W=1.25} 540 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 500 0 0 {name=Mdummybp W=1.25 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 680 500 0 0 {name=l37 lab=b}
C {devices/lab_pin.sym} 720 470 0 0 {name=l38 lab=VDDH}
C {devices/lab_pin.sym} 720 530 0 0 {name=l39 lab=VDDH}
C {devices/lab_pin.sym} 720 500 0 0 {name=l40 lab=VDDH}
T {W=1.25} 740 440 0 0 0.2 0.2 {}

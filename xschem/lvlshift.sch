v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {P rise and Pb fall both follow the fall of latch_n, the fast side of the latch. P fall follows the rise of latch_n, which the assist pair speeds up, so that P5 falls well before Pb0 and DG = OR(Pb0, P5) falls with Pb0 at every supply.} 100 -400 0 0 0.25 0.25 {}
C {devices/iopin.sym} -300 -400 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -300 -380 0 0 {name=p_VDDH lab=VDDH}
C {devices/iopin.sym} -300 -360 0 0 {name=p_VSS lab=VSS}
C {devices/ipin.sym} -300 -340 0 0 {name=p_inp lab=inp}
C {devices/ipin.sym} -300 -320 0 0 {name=p_inn lab=inn}
C {devices/opin.sym} -300 -300 0 0 {name=p_outp lab=outp}
C {devices/opin.sym} -300 -280 0 0 {name=p_outn lab=outn}
T {INPUT PAIR} 100 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=Minp W=2.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 0 0 0 {name=l1 lab=inp}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l2 lab=guard_p}
C {devices/lab_pin.sym} 120 30 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 120 0 0 0 {name=l4 lab=VSS}
T {W=2.5, about 4 fF on the ring tap} 140 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=Minn W=2.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 0 0 0 {name=l5 lab=inn}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l6 lab=guard_n}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
T {W=2.5 matches Minp} 340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 0 0 0 {name=Mguardp W=10.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 480 0 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l10 lab=latch_n}
C {devices/lab_pin.sym} 520 30 0 0 {name=l11 lab=guard_p}
C {devices/lab_pin.sym} 520 0 0 0 {name=l12 lab=VSS}
T {W=10.0, gate at VDD keeps the thin drain below VDD} 540 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 0 0 0 {name=Mguardn W=10.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 680 0 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l14 lab=latch_p}
C {devices/lab_pin.sym} 720 30 0 0 {name=l15 lab=guard_n}
C {devices/lab_pin.sym} 720 0 0 0 {name=l16 lab=VSS}
T {W=10.0 matches Mguardp} 740 -60 0 0 0.2 0.2 {}
T {CROSS-COUPLED LOADS} 100 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 250 0 0 {name=Mloadn W=1.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 80 250 0 0 {name=l17 lab=latch_p}
C {devices/lab_pin.sym} 120 220 0 0 {name=l18 lab=VDDH}
C {devices/lab_pin.sym} 120 280 0 0 {name=l19 lab=latch_n}
C {devices/lab_pin.sym} 120 250 0 0 {name=l20 lab=VDDH}
T {W=1.5 carries most of the rise of latch_n, beside the assist pair} 140 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 250 0 0 {name=Mloadp W=1.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 250 0 0 {name=l21 lab=latch_n}
C {devices/lab_pin.sym} 320 220 0 0 {name=l22 lab=VDDH}
C {devices/lab_pin.sym} 320 280 0 0 {name=l23 lab=latch_p}
C {devices/lab_pin.sym} 320 250 0 0 {name=l24 lab=VDDH}
T {W=1.5 matches Mloadn} 340 190 0 0 0.2 0.2 {}
T {OUTP DRIVER} 100 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 500 0 0 {name=Moutpn W=2.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 80 500 0 0 {name=l25 lab=latch_n}
C {devices/lab_pin.sym} 120 470 0 0 {name=l26 lab=outp}
C {devices/lab_pin.sym} 120 530 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 120 500 0 0 {name=l28 lab=VSS}
T {W=2.0 P fall} 140 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 500 0 0 {name=Moutpp W=3.6 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 500 0 0 {name=l29 lab=latch_n}
C {devices/lab_pin.sym} 320 470 0 0 {name=l30 lab=VDDH}
C {devices/lab_pin.sym} 320 530 0 0 {name=l31 lab=outp}
C {devices/lab_pin.sym} 320 500 0 0 {name=l32 lab=VDDH}
T {W=3.6 P rise, sized with Mmidp so the CG width holds hot and cold} 340 440 0 0 0.2 0.2 {}
T {OUTN DRIVER} 100 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 750 0 0 {name=Mmidn W=0.55 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 80 750 0 0 {name=l33 lab=latch_n}
C {devices/lab_pin.sym} 120 720 0 0 {name=l34 lab=mid}
C {devices/lab_pin.sym} 120 780 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 120 750 0 0 {name=l36 lab=VSS}
T {W=0.55, light load on latch_n} 140 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 750 0 0 {name=Mmidp W=1.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 750 0 0 {name=l37 lab=latch_n}
C {devices/lab_pin.sym} 320 720 0 0 {name=l38 lab=VDDH}
C {devices/lab_pin.sym} 320 780 0 0 {name=l39 lab=mid}
C {devices/lab_pin.sym} 320 750 0 0 {name=l40 lab=VDDH}
T {W=1.5 sets the Pb fall against the P rise, with the drawn mid node} 340 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 750 0 0 {name=Moutnn W=3.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 480 750 0 0 {name=l41 lab=mid}
C {devices/lab_pin.sym} 520 720 0 0 {name=l42 lab=outn}
C {devices/lab_pin.sym} 520 780 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 520 750 0 0 {name=l44 lab=VSS}
T {W=3.0 Pb fall, with the gate of Mcutoff on Pb} 540 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 750 0 0 {name=Moutnp W=1.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 680 750 0 0 {name=l45 lab=mid}
C {devices/lab_pin.sym} 720 720 0 0 {name=l46 lab=VDDH}
C {devices/lab_pin.sym} 720 780 0 0 {name=l47 lab=outn}
C {devices/lab_pin.sym} 720 750 0 0 {name=l48 lab=VDDH}
T {W=1.5 Pb rise} 740 690 0 0 0.2 0.2 {}
T {LATCH_N RISE ASSIST} 100 880 0 0 0.2 0.2 {}
T {W=2.0 on while latch_p is low} 140 940 0 0 0.2 0.2 {}
T {W=2.0 off once Pb is high, so the fast fall of latch_n never fights it} 340 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 1000 0 0 {name=Massist W=2.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 80 1000 0 0 {name=l49 lab=latch_p}
C {devices/lab_pin.sym} 120 970 0 0 {name=l50 lab=VDDH}
C {devices/lab_pin.sym} 120 1030 0 0 {name=l51 lab=assist}
C {devices/lab_pin.sym} 120 1000 0 0 {name=l52 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 1000 0 0 {name=Mcutoff W=2.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l53 lab=outn}
C {devices/lab_pin.sym} 320 970 0 0 {name=l54 lab=assist}
C {devices/lab_pin.sym} 320 1030 0 0 {name=l55 lab=latch_n}
C {devices/lab_pin.sym} 320 1000 0 0 {name=l56 lab=VDDH}

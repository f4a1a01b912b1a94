v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -400 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -300 -380 0 0 {name=p_VDDH lab=VDDH}
C {devices/iopin.sym} -300 -360 0 0 {name=p_VSS lab=VSS}
C {devices/ipin.sym} -300 -340 0 0 {name=p_inp lab=inp}
C {devices/ipin.sym} -300 -320 0 0 {name=p_inn lab=inn}
C {devices/opin.sym} -300 -300 0 0 {name=p_outp lab=outp}
C {devices/opin.sym} -300 -280 0 0 {name=p_outn lab=outn}
T {INPUT PAIR} 100 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=Minp W=1.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 0 0 0 {name=l1 lab=inp}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l2 lab=guard_p}
C {devices/lab_pin.sym} 120 30 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 120 0 0 0 {name=l4 lab=VSS}
T {same gate as the ring pair, so every tap sees one load} 140 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=Minn W=1.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 0 0 0 {name=l5 lab=inn}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l6 lab=guard_n}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 0 0 0 {name=Mguardp W=4.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 480 0 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l10 lab=latch_n}
C {devices/lab_pin.sym} 520 30 0 0 {name=l11 lab=guard_p}
C {devices/lab_pin.sym} 520 0 0 0 {name=l12 lab=VSS}
T {gate at VDD holds the thin input below VDD} 540 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 0 0 0 {name=Mguardn W=4.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 680 0 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l14 lab=latch_p}
C {devices/lab_pin.sym} 720 30 0 0 {name=l15 lab=guard_n}
C {devices/lab_pin.sym} 720 0 0 0 {name=l16 lab=VSS}
T {CROSS-COUPLED LOADS} 100 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 250 0 0 {name=Mloadn W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 80 250 0 0 {name=l17 lab=latch_p}
C {devices/lab_pin.sym} 120 220 0 0 {name=l18 lab=VDDH}
C {devices/lab_pin.sym} 120 280 0 0 {name=l19 lab=latch_n}
C {devices/lab_pin.sym} 120 250 0 0 {name=l20 lab=VDDH}
T {weak, the pair must win at ss_cold} 140 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 250 0 0 {name=Mloadp W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 250 0 0 {name=l21 lab=latch_n}
C {devices/lab_pin.sym} 320 220 0 0 {name=l22 lab=VDDH}
C {devices/lab_pin.sym} 320 280 0 0 {name=l23 lab=latch_p}
C {devices/lab_pin.sym} 320 250 0 0 {name=l24 lab=VDDH}
T {TRIP STAGE} 100 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 500 0 0 {name=Mmidpn W=1.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 80 500 0 0 {name=l25 lab=latch_n}
C {devices/lab_pin.sym} 120 470 0 0 {name=l26 lab=mid_p}
C {devices/lab_pin.sym} 120 530 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 120 500 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 500 0 0 {name=Mmidpp W=2.05 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 500 0 0 {name=l29 lab=latch_n}
C {devices/lab_pin.sym} 320 470 0 0 {name=l30 lab=VDDH}
C {devices/lab_pin.sym} 320 530 0 0 {name=l31 lab=mid_p}
C {devices/lab_pin.sym} 320 500 0 0 {name=l32 lab=VDDH}
T {sets the trip point that evens the slow latch rise} 340 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 500 0 0 {name=Mmidnn W=1.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 480 500 0 0 {name=l33 lab=latch_p}
C {devices/lab_pin.sym} 520 470 0 0 {name=l34 lab=mid_n}
C {devices/lab_pin.sym} 520 530 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 520 500 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 500 0 0 {name=Mmidnp W=2.05 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 680 500 0 0 {name=l37 lab=latch_p}
C {devices/lab_pin.sym} 720 470 0 0 {name=l38 lab=VDDH}
C {devices/lab_pin.sym} 720 530 0 0 {name=l39 lab=mid_n}
C {devices/lab_pin.sym} 720 500 0 0 {name=l40 lab=VDDH}
T {KEEPER} 100 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 750 0 0 {name=Mkeeppn W=1.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 80 750 0 0 {name=l41 lab=mid_n}
C {devices/lab_pin.sym} 120 720 0 0 {name=l42 lab=mid_p}
C {devices/lab_pin.sym} 120 780 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 120 750 0 0 {name=l44 lab=VSS}
T {ties the crossing of mid_p and mid_n together} 140 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 750 0 0 {name=Mkeeppp W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 750 0 0 {name=l45 lab=mid_n}
C {devices/lab_pin.sym} 320 720 0 0 {name=l46 lab=VDDH}
C {devices/lab_pin.sym} 320 780 0 0 {name=l47 lab=mid_p}
C {devices/lab_pin.sym} 320 750 0 0 {name=l48 lab=VDDH}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 750 0 0 {name=Mkeepnn W=1.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 480 750 0 0 {name=l49 lab=mid_p}
C {devices/lab_pin.sym} 520 720 0 0 {name=l50 lab=mid_n}
C {devices/lab_pin.sym} 520 780 0 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 520 750 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 750 0 0 {name=Mkeepnp W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 680 750 0 0 {name=l53 lab=mid_p}
C {devices/lab_pin.sym} 720 720 0 0 {name=l54 lab=VDDH}
C {devices/lab_pin.sym} 720 780 0 0 {name=l55 lab=mid_n}
C {devices/lab_pin.sym} 720 750 0 0 {name=l56 lab=VDDH}
T {OUTPUT BUFFERS} 100 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 1000 0 0 {name=Moutpn W=2.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 80 1000 0 0 {name=l57 lab=mid_n}
C {devices/lab_pin.sym} 120 970 0 0 {name=l58 lab=outp}
C {devices/lab_pin.sym} 120 1030 0 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 120 1000 0 0 {name=l60 lab=VSS}
T {sharp edges into the combiner pin} 140 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 1000 0 0 {name=Moutpp W=4.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l61 lab=mid_n}
C {devices/lab_pin.sym} 320 970 0 0 {name=l62 lab=VDDH}
C {devices/lab_pin.sym} 320 1030 0 0 {name=l63 lab=outp}
C {devices/lab_pin.sym} 320 1000 0 0 {name=l64 lab=VDDH}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 1000 0 0 {name=Moutnn W=2.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 480 1000 0 0 {name=l65 lab=mid_p}
C {devices/lab_pin.sym} 520 970 0 0 {name=l66 lab=outn}
C {devices/lab_pin.sym} 520 1030 0 0 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 520 1000 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 1000 0 0 {name=Moutnp W=4.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 680 1000 0 0 {name=l69 lab=mid_p}
C {devices/lab_pin.sym} 720 970 0 0 {name=l70 lab=VDDH}
C {devices/lab_pin.sym} 720 1030 0 0 {name=l71 lab=outn}
C {devices/lab_pin.sym} 720 1000 0 0 {name=l72 lab=VDDH}

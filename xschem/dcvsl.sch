v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -400 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -300 -380 0 0 {name=p_VSS lab=VSS}
C {devices/ipin.sym} -300 -360 0 0 {name=p_ntail lab=ntail}
C {devices/ipin.sym} -300 -340 0 0 {name=p_ptail lab=ptail}
C {devices/ipin.sym} -300 -320 0 0 {name=p_en_b lab=en_b}
C {devices/ipin.sym} -300 -300 0 0 {name=p_kickp lab=kickp}
C {devices/ipin.sym} -300 -280 0 0 {name=p_kickn lab=kickn}
C {devices/ipin.sym} -300 -260 0 0 {name=p_inp lab=inp}
C {devices/ipin.sym} -300 -240 0 0 {name=p_inn lab=inn}
C {devices/opin.sym} -300 -220 0 0 {name=p_outp lab=outp}
C {devices/opin.sym} -300 -200 0 0 {name=p_outn lab=outn}
T {INPUT PAIR AND TAIL} 100 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=Mpairp W=3 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 0 0 0 {name=l1 lab=inp}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l2 lab=outn}
C {devices/lab_pin.sym} 120 30 0 0 {name=l3 lab=source}
C {devices/lab_pin.sym} 120 0 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=Mpairn W=3 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 0 0 0 {name=l5 lab=inn}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l6 lab=outp}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=source}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
T {3/0.15 puts 2.3 fF of gate on the previous tap for 1.6 ps of interval sigma} 140 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=Mtail W=12 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 0 0 0 {name=l9 lab=ntail}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l10 lab=source}
C {devices/lab_pin.sym} 520 30 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 520 0 0 0 {name=l12 lab=VSS}
T {L=0.5 to match the ntail diode, wide for headroom at 1.62 V. It runs at 5.3 times the diode current, and the stage still saturates near code 63 at ss_hot} 540 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=Mloadp W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 0 0 0 {name=l13 lab=outn}
C {devices/lab_pin.sym} 720 30 0 0 {name=l14 lab=outp}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l15 lab=top}
C {devices/lab_pin.sym} 720 0 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=Mloadn W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 0 0 0 {name=l17 lab=outp}
C {devices/lab_pin.sym} 920 30 0 0 {name=l18 lab=outn}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l19 lab=top}
C {devices/lab_pin.sym} 920 0 0 0 {name=l20 lab=VDD}
T {2/0.15 carries 8.4 ps of interval sigma at tt, over its share. L=0.3 slowed the ring by 20% and kept 6.6 ps. L=0.2 would cut standby leakage but slows the ring by 30% at ff} 740 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=Mhead W=24 L=0.3 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l21 lab=ptail}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l22 lab=top}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l24 lab=VDD}
T {starves the rise at half the tail current, wide for headroom. One header for both loads: split per side it cut the loads' sigma to 1.6 ps but spread f(0) over process to 1.68 : 1} 1140 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=Mclampp W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l25 lab=en_b}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l26 lab=outp}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l28 lab=VSS}
T {power-down clamp, p low} 1340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=Mclampn W=0.42 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l29 lab=en}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l30 lab=outn}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l32 lab=VDD}
T {power-down clamp, n high} 1540 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 200 0 0 {name=Mmatchp W=0.42 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 200 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 120 230 0 0 {name=l34 lab=outp}
C {devices/lab_pin.sym} 120 170 0 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 120 200 0 0 {name=l36 lab=VDD}
T {dummy, matches the n clamp} 140 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=Mmatchn W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 200 0 0 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 320 170 0 0 {name=l38 lab=outn}
C {devices/lab_pin.sym} 320 230 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 320 200 0 0 {name=l40 lab=VSS}
T {dummy, matches the p clamp} 340 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=Mkickp W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 200 0 0 {name=l41 lab=kickp}
C {devices/lab_pin.sym} 520 170 0 0 {name=l42 lab=outp}
C {devices/lab_pin.sym} 520 230 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 520 200 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=Mkickn W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 200 0 0 {name=l45 lab=kickn}
C {devices/lab_pin.sym} 720 170 0 0 {name=l46 lab=outn}
C {devices/lab_pin.sym} 720 230 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 720 200 0 0 {name=l48 lab=VSS}
T {kick on stage 0 only, else tied off} 740 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=Menn W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 200 0 0 {name=l49 lab=en_b}
C {devices/lab_pin.sym} 920 170 0 0 {name=l50 lab=en}
C {devices/lab_pin.sym} 920 230 0 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 920 200 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 200 0 0 {name=Menp W=0.42 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l53 lab=en_b}
C {devices/lab_pin.sym} 1120 230 0 0 {name=l54 lab=en}
C {devices/lab_pin.sym} 1120 170 0 0 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 1120 200 0 0 {name=l56 lab=VDD}
T {local enable for the n clamp} 1140 140 0 0 0.2 0.2 {}

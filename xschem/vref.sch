v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -400 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -300 -380 0 0 {name=p_VSS lab=VSS}
C {devices/ipin.sym} -300 -360 0 0 {name=p_en_b lab=en_b}
C {devices/ipin.sym} -300 -340 0 0 {name=p_loop_in lab=loop_in}
C {devices/opin.sym} -300 -320 0 0 {name=p_loop_out lab=loop_out}
C {devices/opin.sym} -300 -300 0 0 {name=p_pbias lab=pbias}
C {devices/iopin.sym} -300 -280 0 0 {name=p_ntail lab=ntail}
C {devices/opin.sym} -300 -260 0 0 {name=p_ptail lab=ptail}
T {VGS OVER R CORE} 100 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=Msense W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 0 0 0 {name=l1 lab=vx}
C {devices/lab_pin.sym} 120 0 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l3 lab=loop_out}
C {devices/lab_pin.sym} 120 30 0 0 {name=l4 lab=VSS}
T {short on purpose, so vx rises at ss and falls at ff a little more than the ring speed does at a fixed current} 140 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=Mload W=1.43 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 0 0 0 {name=l5 lab=pcore}
C {devices/lab_pin.sym} 320 0 0 0 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 320 30 0 0 {name=l8 lab=loop_out}
T {a quarter of Mdiode} 340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=Mgain W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 0 0 0 {name=l9 lab=loop_in}
C {devices/lab_pin.sym} 520 0 0 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l11 lab=pcore}
C {devices/lab_pin.sym} 520 30 0 0 {name=l12 lab=VSS}
T {second gain stage into the diode} 540 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=Mdiode W=5.7 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 0 0 0 {name=l13 lab=pcore}
C {devices/lab_pin.sym} 720 0 0 0 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 720 30 0 0 {name=l16 lab=pcore}
T {short, so pcore stays a fast node} 740 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=Mfeed W=5.7 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 0 0 0 {name=l17 lab=pcore}
C {devices/lab_pin.sym} 920 0 0 0 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 920 30 0 0 {name=l20 lab=vx}
T {same as Mdiode, feeds the resistor} 940 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 0 0 0 {name=Rref1 W=1 L=50.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l21 lab=vx}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l22 lab=rmid}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l23 lab=VSS}
T {res_high_po, two in series} 1140 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 0 0 0 {name=Rref2 W=1 L=50.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l24 lab=rmid}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=Mcomp W=10 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l27 lab=loop_out}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l28 lab=VSS}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l30 lab=VSS}
T {dominant pole on the high-impedance node} 1540 -60 0 0 0.2 0.2 {}
T {START-UP} 100 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 300 0 0 {name=Mstart_load W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 300 0 0 {name=l31 lab=en_b}
C {devices/lab_pin.sym} 120 300 0 0 {name=l32 lab=VDD}
C {devices/lab_pin.sym} 120 270 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 120 330 0 0 {name=l34 lab=sense}
T {weak pull-up, a few uA once started} 140 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=Mstart_sense W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 300 0 0 {name=l35 lab=vx}
C {devices/lab_pin.sym} 320 300 0 0 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 320 270 0 0 {name=l37 lab=sense}
C {devices/lab_pin.sym} 320 330 0 0 {name=l38 lab=VSS}
T {pulls sense low once vx is up} 340 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=Mstart_invn W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 300 0 0 {name=l39 lab=sense}
C {devices/lab_pin.sym} 520 300 0 0 {name=l40 lab=VSS}
C {devices/lab_pin.sym} 520 270 0 0 {name=l41 lab=sense_b}
C {devices/lab_pin.sym} 520 330 0 0 {name=l42 lab=VSS}
T {minimum inverter} 540 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 300 0 0 {name=Mstart_invp W=0.42 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 300 0 0 {name=l43 lab=sense}
C {devices/lab_pin.sym} 720 300 0 0 {name=l44 lab=VDD}
C {devices/lab_pin.sym} 720 270 0 0 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 720 330 0 0 {name=l46 lab=sense_b}
C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=Mstart_push W=1 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 300 0 0 {name=l47 lab=sense_b}
C {devices/lab_pin.sym} 920 300 0 0 {name=l48 lab=VDD}
C {devices/lab_pin.sym} 920 270 0 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 920 330 0 0 {name=l50 lab=loop_out}
T {charges the compensation capacitor in about 2 ns} 940 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 300 0 0 {name=Mstart_load2 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 300 0 0 {name=l51 lab=en_b}
C {devices/lab_pin.sym} 1120 300 0 0 {name=l52 lab=VDD}
C {devices/lab_pin.sym} 1120 270 0 0 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 1120 330 0 0 {name=l54 lab=sense_tail}
T {weak pull-up as Mstart_load} 1140 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 300 0 0 {name=Mstart_sense2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l55 lab=ntail}
C {devices/lab_pin.sym} 1320 300 0 0 {name=l56 lab=VSS}
C {devices/lab_pin.sym} 1320 270 0 0 {name=l57 lab=sense_tail}
C {devices/lab_pin.sym} 1320 330 0 0 {name=l58 lab=VSS}
T {releases pbias once ntail is up} 1340 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=Mstart_bias W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l59 lab=sense_tail}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l60 lab=VSS}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l61 lab=pbias}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l62 lab=VSS}
T {weak, because a strong pull-down here left pbias low and the first ring cycles 30% fast} 1540 240 0 0 0.2 0.2 {}
T {BIAS COPY FOR THE UNIT ARRAY} 100 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 600 0 0 {name=Mcopy W=22.8 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 600 0 0 {name=l63 lab=pcore}
C {devices/lab_pin.sym} 120 600 0 0 {name=l64 lab=VDD}
C {devices/lab_pin.sym} 120 570 0 0 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 120 630 0 0 {name=l66 lab=nmirror}
T {keeps the array gate load out of the loop} 140 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=Mnmirror W=8 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 600 0 0 {name=l67 lab=nmirror}
C {devices/lab_pin.sym} 320 600 0 0 {name=l68 lab=VSS}
C {devices/lab_pin.sym} 320 570 0 0 {name=l69 lab=nmirror}
C {devices/lab_pin.sym} 320 630 0 0 {name=l70 lab=VSS}
T {L=1 for copy accuracy} 340 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 600 0 0 {name=Mnsink W=8 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 600 0 0 {name=l71 lab=nmirror}
C {devices/lab_pin.sym} 520 600 0 0 {name=l72 lab=VSS}
C {devices/lab_pin.sym} 520 570 0 0 {name=l73 lab=pbias}
C {devices/lab_pin.sym} 520 630 0 0 {name=l74 lab=VSS}
T {same as Mnmirror} 540 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 600 0 0 {name=Mpdiode W=16.9 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 600 0 0 {name=l75 lab=pbias}
C {devices/lab_pin.sym} 720 600 0 0 {name=l76 lab=VDD}
C {devices/lab_pin.sym} 720 570 0 0 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 720 630 0 0 {name=l78 lab=pbias}
T {four times the core current, so pbias recovers in a few ns after start-up} 740 540 0 0 0.2 0.2 {}
T {BASE CURRENT AND TAIL MIRRORS} 900 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 600 0 0 {name=Mbase W=15.12 L=0.5 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 600 0 0 {name=l79 lab=pbias}
C {devices/lab_pin.sym} 920 600 0 0 {name=l80 lab=VDD}
C {devices/lab_pin.sym} 920 570 0 0 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 920 630 0 0 {name=l82 lab=ntail}
T {72 units of fixed base current, so u = 1/72} 940 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 600 0 0 {name=Mntail W=2.25 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 600 0 0 {name=l83 lab=ntail}
C {devices/lab_pin.sym} 1120 600 0 0 {name=l84 lab=VSS}
C {devices/lab_pin.sym} 1120 570 0 0 {name=l85 lab=ntail}
C {devices/lab_pin.sym} 1120 630 0 0 {name=l86 lab=VSS}
T {each stage tail runs at 5.3 times this diode. 3.75 suited the 3 fF wiring budget; the drawn taps carry about 12 fF, and 2.25 puts the tt search near mid-code with f(0) under 244 MHz at ff_hot} 1140 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 600 0 0 {name=Mpsink W=1.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l87 lab=ntail}
C {devices/lab_pin.sym} 1320 600 0 0 {name=l88 lab=VSS}
C {devices/lab_pin.sym} 1320 570 0 0 {name=l89 lab=ptail}
C {devices/lab_pin.sym} 1320 630 0 0 {name=l90 lab=VSS}
T {two thirds of the DAC sum to the PMOS side, so each header runs at half its tail} 1340 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 600 0 0 {name=Mptail W=6 L=0.3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l91 lab=ptail}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l92 lab=VDD}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l94 lab=ptail}
T {a quarter of one stage header} 1540 540 0 0 0.2 0.2 {}
T {POWER-DOWN} 100 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 900 0 0 {name=Menn W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 900 0 0 {name=l95 lab=en_b}
C {devices/lab_pin.sym} 120 900 0 0 {name=l96 lab=VSS}
C {devices/lab_pin.sym} 120 870 0 0 {name=l97 lab=en}
C {devices/lab_pin.sym} 120 930 0 0 {name=l98 lab=VSS}
T {minimum inverter} 140 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 900 0 0 {name=Menp W=0.84 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 900 0 0 {name=l99 lab=en_b}
C {devices/lab_pin.sym} 320 900 0 0 {name=l100 lab=VDD}
C {devices/lab_pin.sym} 320 870 0 0 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 320 930 0 0 {name=l102 lab=en}
T {off PMOS at L=0.2 for low leakage} 340 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 900 0 0 {name=Moff_pcore W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 900 0 0 {name=l103 lab=en}
C {devices/lab_pin.sym} 520 900 0 0 {name=l104 lab=VDD}
C {devices/lab_pin.sym} 520 870 0 0 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 520 930 0 0 {name=l106 lab=pcore}
T {switches only hold nodes, near minimum} 540 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 900 0 0 {name=Moff_pbias W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 900 0 0 {name=l107 lab=en}
C {devices/lab_pin.sym} 720 900 0 0 {name=l108 lab=VDD}
C {devices/lab_pin.sym} 720 870 0 0 {name=l109 lab=VDD}
C {devices/lab_pin.sym} 720 930 0 0 {name=l110 lab=pbias}
C {sky130_fd_pr/nfet_01v8.sym} 900 900 0 0 {name=Moff_loop W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 900 0 0 {name=l111 lab=en_b}
C {devices/lab_pin.sym} 920 900 0 0 {name=l112 lab=VSS}
C {devices/lab_pin.sym} 920 870 0 0 {name=l113 lab=loop_out}
C {devices/lab_pin.sym} 920 930 0 0 {name=l114 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 900 0 0 {name=Moff_sense W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 900 0 0 {name=l115 lab=en_b}
C {devices/lab_pin.sym} 1120 900 0 0 {name=l116 lab=VSS}
C {devices/lab_pin.sym} 1120 870 0 0 {name=l117 lab=sense}
C {devices/lab_pin.sym} 1120 930 0 0 {name=l118 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 900 0 0 {name=Moff_sense_tail W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 900 0 0 {name=l119 lab=en_b}
C {devices/lab_pin.sym} 1920 900 0 0 {name=l120 lab=VSS}
C {devices/lab_pin.sym} 1920 870 0 0 {name=l121 lab=sense_tail}
C {devices/lab_pin.sym} 1920 930 0 0 {name=l122 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 900 0 0 {name=Moff_nmirror W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 900 0 0 {name=l123 lab=en_b}
C {devices/lab_pin.sym} 1320 900 0 0 {name=l124 lab=VSS}
C {devices/lab_pin.sym} 1320 870 0 0 {name=l125 lab=nmirror}
C {devices/lab_pin.sym} 1320 930 0 0 {name=l126 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 900 0 0 {name=Moff_ntail W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 900 0 0 {name=l127 lab=en_b}
C {devices/lab_pin.sym} 1520 900 0 0 {name=l128 lab=VSS}
C {devices/lab_pin.sym} 1520 870 0 0 {name=l129 lab=ntail}
C {devices/lab_pin.sym} 1520 930 0 0 {name=l130 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1700 900 0 0 {name=Moff_ptail W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 900 0 0 {name=l131 lab=en}
C {devices/lab_pin.sym} 1720 900 0 0 {name=l132 lab=VDD}
C {devices/lab_pin.sym} 1720 870 0 0 {name=l133 lab=VDD}
C {devices/lab_pin.sym} 1720 930 0 0 {name=l134 lab=ptail}

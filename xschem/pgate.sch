v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -400 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -300 -380 0 0 {name=p_VDDH lab=VDDH}
C {devices/iopin.sym} -300 -360 0 0 {name=p_VSS lab=VSS}
C {devices/ipin.sym} -300 -340 0 0 {name=p_en lab=en}
C {devices/ipin.sym} -300 -320 0 0 {name=p_busy lab=busy}
C {devices/ipin.sym} -300 -300 0 0 {name=p_rst_n lab=rst_n}
C {devices/ipin.sym} -300 -280 0 0 {name=p_tap1 lab=tap1}
C {devices/opin.sym} -300 -260 0 0 {name=p_en_b lab=en_b}
C {devices/opin.sym} -300 -240 0 0 {name=p_kick lab=kick}
C {devices/opin.sym} -300 -220 0 0 {name=p_en_h lab=en_h}
T {ENABLE AND KICK} 0 -200 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 100 0 0 0 {name=xenable VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 40 -20 0 0 {name=l1 lab=en}
C {devices/lab_pin.sym} 40 20 0 0 {name=l2 lab=rst_n}
C {devices/lab_pin.sym} 160 0 0 0 {name=l3 lab=on}
C {sky130_stdcells/dlygate4sd3_1.sym} 300 100 0 0 {name=xdelay VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 260 100 0 0 {name=l4 lab=on}
C {devices/lab_pin.sym} 340 100 0 0 {name=l5 lab=on_late}
C {sky130_stdcells/inv_1.sym} 500 100 0 0 {name=xlate_inv VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 460 100 0 0 {name=l6 lab=on_late}
C {devices/lab_pin.sym} 540 100 0 0 {name=l7 lab=on_late_n}
C {sky130_stdcells/and2_1.sym} 500 0 0 0 {name=xkick VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 440 -20 0 0 {name=l8 lab=on}
C {devices/lab_pin.sym} 440 20 0 0 {name=l9 lab=on_late_n}
C {devices/lab_pin.sym} 560 0 0 0 {name=l10 lab=kick}
T {The kick lasts one delay gate. It is an and2 because a nor2 rises through series pfets, which cut the kick to 0.23 ns at ss.} 420 60 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 700 0 0 0 {name=xen_b VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 640 -20 0 0 {name=l11 lab=on}
C {devices/lab_pin.sym} 640 20 0 0 {name=l12 lab=run}
C {devices/lab_pin.sym} 760 0 0 0 {name=l13 lab=en_b}
T {CYCLE COUNT ON TAP3 FALLING} 0 300 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtn_1.sym} 150 400 0 0 {name=xcount1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 60 380 0 0 {name=l14 lab=tap1}
C {devices/lab_pin.sym} 60 400 0 0 {name=l15 lab=on}
C {devices/lab_pin.sym} 60 420 0 0 {name=l16 lab=rst_n}
C {devices/lab_pin.sym} 240 380 0 0 {name=l17 lab=count1}
C {sky130_stdcells/and2_1.sym} 350 400 0 0 {name=xgate2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 290 380 0 0 {name=l18 lab=count1}
C {devices/lab_pin.sym} 290 420 0 0 {name=l19 lab=on}
C {devices/lab_pin.sym} 410 400 0 0 {name=l20 lab=count1_on}
C {sky130_stdcells/dfrtn_1.sym} 550 400 0 0 {name=xcount2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 460 380 0 0 {name=l21 lab=tap1}
C {devices/lab_pin.sym} 460 400 0 0 {name=l22 lab=count1_on}
C {devices/lab_pin.sym} 460 420 0 0 {name=l23 lab=rst_n}
C {devices/lab_pin.sym} 640 380 0 0 {name=l24 lab=count2}
C {sky130_stdcells/and2_1.sym} 750 400 0 0 {name=xgate3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 690 380 0 0 {name=l25 lab=count2}
C {devices/lab_pin.sym} 690 420 0 0 {name=l26 lab=on}
C {devices/lab_pin.sym} 810 400 0 0 {name=l27 lab=count2_on}
C {sky130_stdcells/dfrtn_1.sym} 950 400 0 0 {name=xcount3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 860 380 0 0 {name=l28 lab=tap1}
C {devices/lab_pin.sym} 860 400 0 0 {name=l29 lab=count2_on}
C {devices/lab_pin.sym} 860 420 0 0 {name=l30 lab=rst_n}
C {devices/lab_pin.sym} 1040 380 0 0 {name=l31 lab=count3}
T {RELEASE AND RUN FLOPS} 0 500 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 100 600 0 0 {name=xbusy_inv VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 60 600 0 0 {name=l32 lab=busy}
C {devices/lab_pin.sym} 140 600 0 0 {name=l33 lab=busy_n}
C {sky130_stdcells/and3_1.sym} 350 600 0 0 {name=xrelease_gate VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 290 560 0 0 {name=l34 lab=count3}
C {devices/lab_pin.sym} 290 600 0 0 {name=l35 lab=on}
C {devices/lab_pin.sym} 290 640 0 0 {name=l36 lab=busy_n}
C {devices/lab_pin.sym} 410 600 0 0 {name=l37 lab=release_d}
C {sky130_stdcells/dfrtn_1.sym} 550 600 0 0 {name=xrelease VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 460 580 0 0 {name=l38 lab=tap1}
C {devices/lab_pin.sym} 460 600 0 0 {name=l39 lab=release_d}
C {devices/lab_pin.sym} 460 620 0 0 {name=l40 lab=rst_n}
C {devices/lab_pin.sym} 640 580 0 0 {name=l41 lab=release}
T {the run flop keeps en_b low one tap1 cycle past release} 420 660 0 0 0.2 0.2 {}
C {sky130_stdcells/or2_1.sym} 750 600 0 0 {name=xrun_gate VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 690 580 0 0 {name=l42 lab=on}
C {devices/lab_pin.sym} 690 620 0 0 {name=l43 lab=release}
C {devices/lab_pin.sym} 810 600 0 0 {name=l44 lab=run_d}
C {sky130_stdcells/dfrtn_1.sym} 950 600 0 0 {name=xrun VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 860 580 0 0 {name=l45 lab=tap1}
C {devices/lab_pin.sym} 860 600 0 0 {name=l46 lab=run_d}
C {devices/lab_pin.sym} 860 620 0 0 {name=l47 lab=rst_n}
C {devices/lab_pin.sym} 1040 580 0 0 {name=l48 lab=run}
T {minimum drive, every load is one gate} 0 720 0 0 0.2 0.2 {}
T {ENABLE SHIFTER} 0 800 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 100 900 0 0 {name=xrelease_inv VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 60 900 0 0 {name=l49 lab=release}
C {devices/lab_pin.sym} 140 900 0 0 {name=l50 lab=release_n}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 900 0 0 {name=Mpulldownx W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 900 0 0 {name=l51 lab=release}
C {devices/lab_pin.sym} 320 870 0 0 {name=l52 lab=shiftx}
C {devices/lab_pin.sym} 320 930 0 0 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 320 900 0 0 {name=l54 lab=VSS}
T {wide, a 1.62 V gate must overpower the latch and the bleed at 3.6 V} 340 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 900 0 0 {name=Mpulldowny W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 480 900 0 0 {name=l55 lab=release_n}
C {devices/lab_pin.sym} 520 870 0 0 {name=l56 lab=shifty}
C {devices/lab_pin.sym} 520 930 0 0 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 520 900 0 0 {name=l58 lab=VSS}
T {a weak latch side, so 4 um keeps release_n fast} 540 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 900 0 0 {name=Mlatchx W=1.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 680 900 0 0 {name=l59 lab=shifty}
C {devices/lab_pin.sym} 720 930 0 0 {name=l60 lab=shiftx}
C {devices/lab_pin.sym} 720 870 0 0 {name=l61 lab=VDDH}
C {devices/lab_pin.sym} 720 900 0 0 {name=l62 lab=VDDH}
T {strong, it pulls shiftx up for the en_h fall} 740 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 900 0 0 {name=Mlatchy W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 880 900 0 0 {name=l63 lab=shiftx}
C {devices/lab_pin.sym} 920 930 0 0 {name=l64 lab=shifty}
C {devices/lab_pin.sym} 920 870 0 0 {name=l65 lab=VDDH}
C {devices/lab_pin.sym} 920 900 0 0 {name=l66 lab=VDDH}
T {weak, so shifty falls fast against it} 940 840 0 0 0.2 0.2 {}
T {Without VDD neither pull-down conducts, so Mbleed pulls shiftx up and Mhold then holds shifty low. en_h is therefore low whenever VDD is absent, also after VDD is lost while running. The bleed draws current only while en_h is high.} 0 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 900 0 0 {name=Mhold W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1080 900 0 0 {name=l67 lab=shiftx}
C {devices/lab_pin.sym} 1120 870 0 0 {name=l68 lab=shifty}
C {devices/lab_pin.sym} 1120 930 0 0 {name=l69 lab=VSS}
C {devices/lab_pin.sym} 1120 900 0 0 {name=l70 lab=VSS}
T {keeps shifty low while shiftx is high, so en_h stays low without VDD} 1140 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 900 0 0 {name=Moutn W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1280 900 0 0 {name=l71 lab=shiftx}
C {devices/lab_pin.sym} 1320 870 0 0 {name=l72 lab=en_h}
C {devices/lab_pin.sym} 1320 930 0 0 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 1320 900 0 0 {name=l74 lab=VSS}
T {drives the combiner enables, about 20 fF} 1340 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 900 0 0 {name=Moutp W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1480 900 0 0 {name=l75 lab=shiftx}
C {devices/lab_pin.sym} 1520 930 0 0 {name=l76 lab=en_h}
C {devices/lab_pin.sym} 1520 870 0 0 {name=l77 lab=VDDH}
C {devices/lab_pin.sym} 1520 900 0 0 {name=l78 lab=VDDH}
T {twice the nfet for a balanced edge} 1540 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 900 0 0 {name=Mbleed W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1680 900 0 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1720 930 0 0 {name=l80 lab=shiftx}
C {devices/lab_pin.sym} 1720 870 0 0 {name=l81 lab=VDDH}
C {devices/lab_pin.sym} 1720 900 0 0 {name=l82 lab=VDDH}
T {weak and always on, so en_h falls when VDD is lost} 1740 840 0 0 0.2 0.2 {}

* extracted phasegen, cut down: known capacitance on every ring node
.subckt phasegen VDD VSS
C0 tap_p0 VSS 2f
C1 VSS tap_p0 1.5e-15
C2 VDD tap_p0 500a
C3 xring_xstage0_source tap_p0 0.25f
C4 tap_p0 buf_p0 0.1f
C5 tap_p0 tap_n0 0.3f
C6 tap_p1 VSS 2f
C7 VSS tap_p1 1.5e-15
C8 VDD tap_p1 500a
C9 xring_xstage1_source tap_p1 0.25f
C10 tap_p1 buf_p1 0.1f
C11 tap_p1 tap_n1 0.3f
C12 tap_p2 VSS 2f
C13 VSS tap_p2 1.5e-15
C14 VDD tap_p2 500a
C15 xring_xstage2_source tap_p2 0.25f
C16 tap_p2 buf_p2 0.1f
C17 tap_p2 tap_n2 0.3f
C18 tap_p3 VSS 2f
C19 VSS tap_p3 1.5e-15
C20 VDD tap_p3 500a
C21 xring_xstage3_source tap_p3 0.25f
C22 tap_p3 buf_p3 0.1f
C23 tap_p3 tap_n3 0.3f
C24 tap_p4 VSS 2f
C25 VSS tap_p4 1.5e-15
C26 VDD tap_p4 500a
C27 xring_xstage4_source tap_p4 0.25f
C28 tap_p4 buf_p4 0.1f
C29 tap_p4 tap_n4 0.3f
C30 tap_p5 VSS 2f
C31 VSS tap_p5 1.5e-15
C32 VDD tap_p5 500a
C33 xring_xstage5_source tap_p5 0.25f
C34 tap_p5 buf_p5 0.1f
C36 tap_n0 VSS 2f
C37 VSS tap_n0 1.5e-15
C38 VDD tap_n0 500a
C39 xring_xstage0_source tap_n0 0.25f
C40 tap_n0 buf_n0 0.1f
C41 tap_n1 VSS 2f
C42 VSS tap_n1 1.5e-15
C43 VDD tap_n1 500a
C44 xring_xstage1_source tap_n1 0.25f
C45 tap_n1 buf_n1 0.1f
C46 tap_n2 VSS 2f
C47 VSS tap_n2 1.5e-15
C48 VDD tap_n2 500a
C49 xring_xstage2_source tap_n2 0.25f
C50 tap_n2 buf_n2 0.1f
C51 tap_n3 VSS 2f
C52 VSS tap_n3 1.5e-15
C53 VDD tap_n3 500a
C54 xring_xstage3_source tap_n3 0.25f
C55 tap_n3 buf_n3 0.1f
C56 tap_n4 VSS 2f
C57 VSS tap_n4 1.5e-15
C58 VDD tap_n4 500a
C59 xring_xstage4_source tap_n4 0.25f
C60 tap_n4 buf_n4 0.1f
C66 xring_xbuffer_p0_mid VSS 9f
.ends

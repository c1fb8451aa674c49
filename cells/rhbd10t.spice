.subckt rhbd10t BL BLB WL VDD VSS

* I1 AND I3 STAGE
XP1 I1 I4 VDD VDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; holds I1 high through 30 fC at ss, and beats N1 when <I2,I3> is struck
XN1 I1 I2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u  ; holds I1 low through 30 fC, still loses to P1
XP3 I3 I4 VDD VDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; as P1, and must beat N3 for a write of 1
XN3 I3 I2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u  ; as N1

* I2 AND I4 STAGE
XP2 I2 I1 VDD VDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; must beat N2 for a write of 0; holds I2 high through 30 fC
XN2 I2 I3 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u  ; smallest that held I2 low through 30 fC at fs 125 C
XP4 I4 I1 VDD VDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; as P2
XN4 I4 I3 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u  ; as N2, and the read pull-down in series with N6

* ACCESS
XN5 BLB WL I1 VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; overpowers P1 at sf -40 C; wider only adds bitline and wordline load
XN6 BL WL I4 VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; as N5 against P4

.ends rhbd10t

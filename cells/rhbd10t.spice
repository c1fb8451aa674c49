.subckt rhbd10t BL BLB WL VDDC VDD VSS

* I1 AND I3 STAGE
XP1 I1 I4 VDDC VDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; holds I1 high through 30 fC at ss, and beats N1 when <I2,I3> is struck
XN1 I1 I2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u  ; holds I1 low through 30 fC, still loses to P1
XP3 I3 I4 VDD VDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; as P1, and must beat N3 for a write of 1
XN3 I3 I2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u  ; as N1

* I2 AND I4 STAGE
XP2 I2 I1 VDD VDD sg13_lv_pmos w=7u l=0.13u ad=2.38p as=2.38p pd=14.7u ps=14.7u  ; must beat N2 for a write of 0; alone holds I2 while a strike on <I1,I2> turns every other device off, under mismatch at ss, -40 C; 8 um slowed a row write past 2 ns at fs, -40 C
XN2 I2 I3 VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; pulls I2 down against P2 in a write of 1 at fs, -40 C; held I2 low through 30 fC at 1.5 um already
XP4 I4 I1 VDDC VDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; holds I4 high through 30 fC at ss; N6 must beat it in a write of 1
XN4 I4 I3 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u  ; as N2, and the read pull-down in series with N6

* ACCESS
XN5 BLB WL I1 VSS sg13_lv_nmos w=3u l=0.13u ad=0.57p as=1.02p pd=3.76u ps=7.36u  ; beats P1 even with the rail back, at fs, -40 C and under mismatch; narrower ones made the flip slower and dearer; drawn as two fingers around one BLB contact
XN6 BL WL I4 VSS sg13_lv_nmos w=3u l=0.13u ad=0.57p as=1.02p pd=3.76u ps=7.36u  ; as N5 against P4

.ends rhbd10t

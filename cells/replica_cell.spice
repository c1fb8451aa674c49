.subckt replica_cell BL BLB WL VDD VSS
* The cell's own devices and drawing, with I1, I3 and the holders' rail wired to VDD, so that it always
* reads as a stored 1 through N6 and N4 whatever state it powers up in. I2 and I4 stay driven by N2 and N4.

* I1 AND I3 STAGE
XP1 VDD I4 VDD VDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XN1 VDD I2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XP3 VDD I4 VDD VDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XN3 VDD I2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u

* I2 AND I4 STAGE
XP2 I2 VDD VDD VDD sg13_lv_pmos w=7u l=0.13u ad=2.38p as=2.38p pd=14.7u ps=14.7u
XN2 I2 VDD VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XP4 I4 VDD VDD VDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XN4 I4 VDD VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u  ; read pull-down, gate held high as in a stored 1

* ACCESS
XN5 BLB WL VDD VSS sg13_lv_nmos w=3u l=0.13u ad=0.57p as=1.02p pd=3.76u ps=7.36u
XN6 BL WL I4 VSS sg13_lv_nmos w=3u l=0.13u ad=0.57p as=1.02p pd=3.76u ps=7.36u  ; discharges the dummy bitline as N6 does a real one

.ends replica_cell

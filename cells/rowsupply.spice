.subckt rowsupply WL WEN VDDC VDD VSS

* WINDOW DELAY
* Three inverters set how long the header stays off after WL rises in a write. Both timed edges
* are NMOS pull-downs, so the window stretches at the corners where N5 and N6 are slow.
XPD1 WL_B WL VDD VDD sg13_lv_pmos w=0.3u l=0.2u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; restores WL_B after the row, not timed
XND1 WL_B WL VSS VSS sg13_lv_nmos w=0.3u l=0.4u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; long NMOS sets the window, so it tracks N5 and N6 pulling I1 or I4 down
XPD2 WL_D WL_B VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; fast, so the PMOS corner barely moves the window
XND2 WL_D WL_B VSS VSS sg13_lv_nmos w=0.3u l=0.2u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; resets WL_D after the row, not timed
XPD3 WL_D_B WL_D VDD VDD sg13_lv_pmos w=0.3u l=0.2u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as XPD1
XND3 WL_D_B WL_D VSS VSS sg13_lv_nmos w=0.3u l=0.4u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as XND1; its fall ends the window

* WINDOW GATE
* OFF_B is low only while WL and WEN are high and the delayed WL has not yet arrived.
XPNW OFF_B WL VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; restores OFF_B after the row, not timed
XPNE OFF_B WEN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0 as=0.102p pd=0 ps=1.28u ; shares the drain with XPNW
XPND OFF_B WL_D_B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0 as=0.204p pd=0 ps=1.88u ; ends the window, so twice XPNW
XNNW OFF_B WL MID1 VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; WL arrives last, so next to the output
XNNE MID1 WEN MID2 VSS sg13_lv_nmos w=0.6u l=0.13u ad=0 as=0.204p pd=0 ps=1.88u ; stack of three into one inverter gate
XNND MID2 WL_D_B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0 as=0.204p pd=0 ps=1.88u ; as XNNE

* HEADER DRIVER
XPG OFF OFF_B VDD VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u ; turns the header off within about 50 ps of OFF_B
XNG OFF OFF_B VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; turns it back on

* HEADER
XPH VDDC OFF VDD VDD sg13_lv_pmos w=30u l=0.13u ad=4.56p as=5.61p pd=34.9u ps=40.3u ; 16 cells finishing a flip on P1 or P4 at once, and a 30 fC strike, with little sag; eight fingers
.ends rowsupply

.subckt writedrv BL BLB D WEN VDD VSS

* DATA INVERTER
XPI D_B D VDD VDD sg13_lv_pmos w=0.7u l=0.13u ad=0.238p as=0.238p pd=2.08u ps=2.08u
XNI D_B D VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* BL ENABLE
* A local AND of WEN and data drives one pull-down per side. It needs half the width of a two-device stack
* and keeps the pull-down gate off WEN.
XPA PULL_BL_B WEN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPAD PULL_BL_B D VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNA PULL_BL_B WEN MID_BL VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.204p pd=3.08u ps=1.54u
XNAD MID_BL D VSS VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.204p as=0.408p pd=1.54u ps=3.08u
XPG PULL_BL PULL_BL_B VDD VDD sg13_lv_pmos w=2.5u l=0.13u ad=0.85p as=0.85p pd=5.68u ps=5.68u $ drives the pull-down gate in about 50 ps at ss
XNG PULL_BL PULL_BL_B VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* BLB ENABLE
XPB PULL_BLB_B WEN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPBD PULL_BLB_B D_B VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNB PULL_BLB_B WEN MID_BLB VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.204p pd=3.08u ps=1.54u
XNBD MID_BLB D_B VSS VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.204p as=0.408p pd=1.54u ps=3.08u
XPGB PULL_BLB PULL_BLB_B VDD VDD sg13_lv_pmos w=2.5u l=0.13u ad=0.85p as=0.85p pd=5.68u ps=5.68u $ as XPG
XNGB PULL_BLB PULL_BLB_B VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* PULL-DOWN
XND BL PULL_BL VSS VSS sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u $ holds BL near VSS while P4 pushes back through N6
XNDB BLB PULL_BLB VSS VSS sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u $ as XND against P1 through N5

* HIGH-SIDE KEEPER
XPK BL BLB VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ holds the high line while the low cell node drains it through N5 or N6
XPKB BLB BL VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as XPK
.ends writedrv

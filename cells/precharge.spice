.subckt precharge BL BLB PRE_B VDD
XP1 BL PRE_B VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 50 fF from 0 V to 95% in 0.68 ns at ss, 3x margin for the PRE_B edge
XP2 BLB PRE_B VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XP1
XP3 BL PRE_B BLB VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ only evens out what XP1 and XP2 leave, so half size
.ends precharge

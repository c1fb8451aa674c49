* ADDRESS AND ENABLE INVERTERS
.subckt decoder_inverter A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ address path has a whole phase of setup, so size for leakage
XN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ small, as the NAND3 gates are its only load
.ends decoder_inverter

.subckt decoder_enable_inverter A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ restores the header gate after WLEN falls, not timed
XN Y A VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ turns the header on one stage ahead of the driver
.ends decoder_enable_inverter

* PREDECODER GATE
.subckt decoder_nand3 A B EN Y VSS_PRE VDD VSS
XPA Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ its rise ends the row, so sized for a WL fall near 1 ns at ss
XPB Y B VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0 as=0.34p pd=0 ps=2.68u $ shares the drain with PA
XPEN Y EN VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0 as=0.34p pd=0 ps=2.68u $ shares the drain with PA
XNEN Y EN X1 VSS sg13_lv_nmos w=2.5u l=0.13u ad=0.85p as=0.85p pd=5.68u ps=5.68u $ EN last to arrive, so next to the output
XNB X1 B X2 VSS sg13_lv_nmos w=2.5u l=0.13u ad=0 as=0.85p pd=0 ps=5.68u $ stack of three pulls four NOR2 gates and 16 fF of wire, and its leakage is bounded by the footer
XNA X2 A VSS_PRE VSS sg13_lv_nmos w=2.5u l=0.13u ad=0 as=0.85p pd=0 ps=5.68u
.ends decoder_nand3

* ROW GATE
.subckt decoder_nor2 A B Y VDD_WL VDD VSS
XPB X B VDD_WL VDD sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ series pair sets the row select rise, on the headed supply
XPA Y A X VDD sg13_lv_pmos w=3u l=0.13u ad=1.02p as=0 pd=6.68u ps=0
XNA Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ holds the row select low, never timed
XNB Y B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0 as=0.17p pd=0 ps=1.68u $ shares the drain with NA
.ends decoder_nor2

* WORDLINE DRIVER
.subckt decoder_driver SEL WL VDD_DRV VDD_WRITE VSS_WL VDD VSS
XP1 SEL_B SEL VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ on the true supply, so an unselected row's P2 and P2W are held off at their sources' level
XN1 SEL_B SEL VSS_WL VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ drives the P2 gate down, on the footed ground
XP2 WL SEL_B VDD_DRV VDD sg13_lv_pmos w=2.5u l=0.13u ad=0.85p as=0.85p pd=5.68u ps=5.68u $ alone in a read, a slow rise, so the replica cuts the row while it is still low and the cells draw little
XP2W WL SEL_B VDD_WRITE VDD sg13_lv_pmos w=2.5u l=0.13u ad=0 as=0.85p pd=0 ps=5.68u $ joins P2 in a write, so the row rises as fast as with a 5 um P2 and the flip keeps its assist window; shares the drain
XN2 WL SEL_B VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ holds unselected rows low and ends the row
XN3 WL SEL VDD_DRV VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ empties the selected row into the grounded VDD_DRV on a cut, where P2 alone stalls at a PMOS threshold; helps the rise otherwise
.ends decoder_driver

* DECODER
.subckt decoder A0 A1 A2 A3 WLEN READ STOP RWL WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS
XI0 A0 A0_B VDD VSS decoder_inverter
XI1 A1 A1_B VDD VSS decoder_inverter
XI2 A2 A2_B VDD VSS decoder_inverter
XI3 A3 A3_B VDD VSS decoder_inverter
XIEN WLEN WLEN_B VDD VSS decoder_enable_inverter

* LEAKAGE GATING
XHEAD VDD_WL WLEN_B VDD VDD sg13_lv_pmos w=27u l=0.26u ad=9.18p as=9.18p pd=54.7u ps=54.7u $ long channel cuts its off current about five times; the width holds VDD_WL within 0.1 V while a row's and the replica's row gates charge
XFOOTPRE VSS_PRE WLEN VSS VSS sg13_lv_nmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.7u ps=24.7u $ three NAND3 stacks at a time with the replica's; a short local node, so it settles before the stacks pull
XFOOT VSS_WL WLEN VSS VSS sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.7u ps=12.7u $ a row's and the replica's driver N1 at a time, twice their width

* READ CUT
* STOP cuts the drivers' supply and grounds it, so the selected row's wordline falls through its own
* P2 and N3 in the same stage. Only the selected row's N3 is on, so STOP carries two gates.
XCUT VDD_DRV STOP VDD VDD sg13_lv_pmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.7u ps=12.7u $ in series with one P2 at a time, twice its width; on VDD, because VDD_DRV refilled from the idle header after a read left the next row slow
XWRITE VDD_WRITE READ VDD VDD sg13_lv_pmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.7u ps=12.7u $ on in a write only, in series with one P2W at a time
XDRAIN VDD_DRV STOP VSS VSS sg13_lv_nmos w=24u l=0.13u ad=8.16p as=8.16p pd=48.7u ps=48.7u $ carries the row's fall and VDD_DRV itself; four fingers

* PREDECODERS
XLOW0 A0_B A1_B WLEN LOW_B0 VSS_PRE VDD VSS decoder_nand3
XLOW1 A0 A1_B WLEN LOW_B1 VSS_PRE VDD VSS decoder_nand3
XLOW2 A0_B A1 WLEN LOW_B2 VSS_PRE VDD VSS decoder_nand3
XLOW3 A0 A1 WLEN LOW_B3 VSS_PRE VDD VSS decoder_nand3
XHIGH0 A2_B A3_B WLEN HIGH_B0 VSS_PRE VDD VSS decoder_nand3
XHIGH1 A2 A3_B WLEN HIGH_B1 VSS_PRE VDD VSS decoder_nand3
XHIGH2 A2_B A3 WLEN HIGH_B2 VSS_PRE VDD VSS decoder_nand3
XHIGH3 A2 A3 WLEN HIGH_B3 VSS_PRE VDD VSS decoder_nand3

* ROWS
XROW0 LOW_B0 HIGH_B0 SEL0 VDD_WL VDD VSS decoder_nor2
XDRV0 SEL0 WL0 VDD_DRV VDD_WRITE VSS_WL VDD VSS decoder_driver
XROW1 LOW_B1 HIGH_B0 SEL1 VDD_WL VDD VSS decoder_nor2
XDRV1 SEL1 WL1 VDD_DRV VDD_WRITE VSS_WL VDD VSS decoder_driver
XROW2 LOW_B2 HIGH_B0 SEL2 VDD_WL VDD VSS decoder_nor2
XDRV2 SEL2 WL2 VDD_DRV VDD_WRITE VSS_WL VDD VSS decoder_driver
XROW3 LOW_B3 HIGH_B0 SEL3 VDD_WL VDD VSS decoder_nor2
XDRV3 SEL3 WL3 VDD_DRV VDD_WRITE VSS_WL VDD VSS decoder_driver
XROW4 LOW_B0 HIGH_B1 SEL4 VDD_WL VDD VSS decoder_nor2
XDRV4 SEL4 WL4 VDD_DRV VDD_WRITE VSS_WL VDD VSS decoder_driver
XROW5 LOW_B1 HIGH_B1 SEL5 VDD_WL VDD VSS decoder_nor2
XDRV5 SEL5 WL5 VDD_DRV VDD_WRITE VSS_WL VDD VSS decoder_driver
XROW6 LOW_B2 HIGH_B1 SEL6 VDD_WL VDD VSS decoder_nor2
XDRV6 SEL6 WL6 VDD_DRV VDD_WRITE VSS_WL VDD VSS decoder_driver
XROW7 LOW_B3 HIGH_B1 SEL7 VDD_WL VDD VSS decoder_nor2
XDRV7 SEL7 WL7 VDD_DRV VDD_WRITE VSS_WL VDD VSS decoder_driver
XROW8 LOW_B0 HIGH_B2 SEL8 VDD_WL VDD VSS decoder_nor2
XDRV8 SEL8 WL8 VDD_DRV VDD_WRITE VSS_WL VDD VSS decoder_driver
XROW9 LOW_B1 HIGH_B2 SEL9 VDD_WL VDD VSS decoder_nor2
XDRV9 SEL9 WL9 VDD_DRV VDD_WRITE VSS_WL VDD VSS decoder_driver
XROW10 LOW_B2 HIGH_B2 SEL10 VDD_WL VDD VSS decoder_nor2
XDRV10 SEL10 WL10 VDD_DRV VDD_WRITE VSS_WL VDD VSS decoder_driver
XROW11 LOW_B3 HIGH_B2 SEL11 VDD_WL VDD VSS decoder_nor2
XDRV11 SEL11 WL11 VDD_DRV VDD_WRITE VSS_WL VDD VSS decoder_driver
XROW12 LOW_B0 HIGH_B3 SEL12 VDD_WL VDD VSS decoder_nor2
XDRV12 SEL12 WL12 VDD_DRV VDD_WRITE VSS_WL VDD VSS decoder_driver
XROW13 LOW_B1 HIGH_B3 SEL13 VDD_WL VDD VSS decoder_nor2
XDRV13 SEL13 WL13 VDD_DRV VDD_WRITE VSS_WL VDD VSS decoder_driver
XROW14 LOW_B2 HIGH_B3 SEL14 VDD_WL VDD VSS decoder_nor2
XDRV14 SEL14 WL14 VDD_DRV VDD_WRITE VSS_WL VDD VSS decoder_driver
XROW15 LOW_B3 HIGH_B3 SEL15 VDD_WL VDD VSS decoder_nor2
XDRV15 SEL15 WL15 VDD_DRV VDD_WRITE VSS_WL VDD VSS decoder_driver

* REPLICA ROW
* A predecoder, row gate and driver like a selected row's, in every read, into a row's load. Its driver
* has both P2 devices on, as a row has in a write, so the replica row leads the slow read row. A write
* leaves the dummy bitline high, so STOP stays low after it. Its predecoder drives both row gate inputs,
* and its wire carries the three row gates that it does not have.
XRLOW READ VDD WLEN RLOW_B VSS_PRE VDD VSS decoder_nand3
XRROW RLOW_B RLOW_B RSEL VDD_WL VDD VSS decoder_nor2
XRCUT VDD_RDRV VSS VDD VDD sg13_lv_pmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.7u ps=20.7u $ the cut and the write switch of a row in one, always on
XRDRV RSEL RWL VDD_RDRV VDD_RDRV VSS_WL VDD VSS decoder_driver
XCRLOW RLOW_B VSS cparasitic c=23f
XCRWL RWL VSS cparasitic c=16f

* WIRE LOADS
XCWL0 LOW_B0 VSS cparasitic c=16f
XCWL1 LOW_B1 VSS cparasitic c=16f
XCWL2 LOW_B2 VSS cparasitic c=16f
XCWL3 LOW_B3 VSS cparasitic c=16f
XCWH0 HIGH_B0 VSS cparasitic c=16f
XCWH1 HIGH_B1 VSS cparasitic c=16f
XCWH2 HIGH_B2 VSS cparasitic c=16f
XCWH3 HIGH_B3 VSS cparasitic c=16f
XCWEN WLEN VSS cparasitic c=8f
XCVDD VDD_WL VSS cparasitic c=16f
XCVDRV VDD_DRV VSS cparasitic c=16f
XCVWR VDD_WRITE VSS cparasitic c=16f
XCSTOP STOP VSS cparasitic c=20f
XCVSS VSS_WL VSS cparasitic c=16f
XCVPRE VSS_PRE VSS cparasitic c=4f
.ends decoder

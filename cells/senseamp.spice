.subckt senseamp BL BLB SAE Q VDD VSS

* STRONGARM LATCH
XNT TAIL SAE VSS VSS sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ resolves in 0.21 ns at ss; the tail is most of the SAE load
XNIN DRAIN_BL BL TAIL VSS sg13_lv_nmos w=4u l=0.3u ad=1.36p as=0.68p pd=8.68u ps=4.34u $ about 6 mV sigma of offset from the pair
XNINB DRAIN_BLB BLB TAIL VSS sg13_lv_nmos w=4u l=0.3u ad=1.36p as=0.68p pd=8.68u ps=4.34u $ as XNIN
XNX RESET_B SET_B DRAIN_BL VSS sg13_lv_nmos w=3u l=0.3u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ long and wide because the latch, not the input pair, set most of the offset
XNXB SET_B RESET_B DRAIN_BLB VSS sg13_lv_nmos w=3u l=0.3u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ as XNX
XPX RESET_B SET_B VDD VDD sg13_lv_pmos w=1.5u l=0.2u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ PMOS matches better, so shorter than XNX to keep the outputs fast
XPXB SET_B RESET_B VDD VDD sg13_lv_pmos w=1.5u l=0.2u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ as XPX

* RESET
XPR RESET_B SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPRB SET_B SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPD DRAIN_BL SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPDB DRAIN_BLB SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* SR LATCH
XPS LATCH SET_B VDD VDD sg13_lv_pmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u
XPSF LATCH LATCH_B VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNS SET_MID SET_B VSS VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.204p as=0.408p pd=1.54u ps=3.08u $ input at the bottom, so its gate load on SET_B does not depend on the stored state
XNSF LATCH LATCH_B SET_MID VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.204p pd=3.08u ps=1.54u
XPR2 LATCH_B RESET_B VDD VDD sg13_lv_pmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u
XPRF LATCH_B LATCH VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNR RESET_MID RESET_B VSS VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.204p as=0.408p pd=1.54u ps=3.08u $ as XNS
XNRF LATCH_B LATCH RESET_MID VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.204p pd=3.08u ps=1.54u

* OUTPUT BUFFER
XPO Q LATCH_B VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 10 fF output load
XNO Q LATCH_B VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends senseamp

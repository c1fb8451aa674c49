.subckt senseamp BL BLB SAE Q VDD VSS
* A diffusion strip shared by two devices is split in halves between them.

* STRONGARM LATCH
XNT TAIL SAE VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ resolves a 120 mV split in about 0.2 ns at ss; most of the 3.5 fF on SAE
XNIN DRAIN_BL BL TAIL VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.285p as=0.285p pd=1.88u ps=1.88u $ minimum length gives the most gm for its gate load; 1.5 um keeps the offset sigma near 18 mV at ss
XNINB DRAIN_BLB BLB TAIL VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.285p as=0.285p pd=1.88u ps=1.88u $ as XNIN
XNX RESET_B SET_B DRAIN_BL VSS sg13_lv_nmos w=1u l=0.3u ad=0.34p as=0.285p pd=2.68u ps=1.88u $ long because its mismatch is the largest part of the offset
XNXB SET_B RESET_B DRAIN_BLB VSS sg13_lv_nmos w=1u l=0.3u ad=0.34p as=0.285p pd=2.68u ps=1.88u $ as XNX
XPX RESET_B SET_B VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.095p as=0.17p pd=0.88u ps=1.68u $ restores the winning side; 0.3 um was 25 ps slower at ss
XPXB SET_B RESET_B VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.095p as=0.17p pd=0.88u ps=1.68u $ as XPX

* RESET
XPR RESET_B SAE VDD VDD sg13_lv_pmos w=0.2u l=0.13u ad=0.095p as=0.068p pd=0.88u ps=1.08u $ has all of the SAE low phase to restore a few fF, so near minimum to keep SAE light
XPRB SET_B SAE VDD VDD sg13_lv_pmos w=0.2u l=0.13u ad=0.095p as=0.068p pd=0.88u ps=1.08u $ as XPR
XPD DRAIN_BL SAE VDD VDD sg13_lv_pmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u $ as XPR; clears the last decision from the drain node
XPDB DRAIN_BLB SAE VDD VDD sg13_lv_pmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u $ as XPD

* SR LATCH
XPS LATCH SET_B VDD VDD sg13_lv_pmos w=0.8u l=0.13u ad=0.152p as=0.272p pd=1.18u ps=2.28u $ sets the latch on the slow SET_B edge without loading the StrongARM output much
XPSF LATCH LATCH_B VDD VDD sg13_lv_pmos w=0.2u l=0.13u ad=0.152p as=0.068p pd=1.18u ps=1.08u $ keeper only, holds LATCH while SET_B is reset
XNS SET_MID SET_B VSS VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.152p as=0.272p pd=1.18u ps=2.28u $ input at the bottom, so its gate load on SET_B does not depend on the stored state
XNSF LATCH LATCH_B SET_MID VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.152p pd=2.28u ps=1.18u $ as XNS, so the stack discharges LATCH about as fast as XPS charges it
XPR2 LATCH_B RESET_B VDD VDD sg13_lv_pmos w=0.8u l=0.13u ad=0.152p as=0.272p pd=1.18u ps=2.28u $ as XPS
XPRF LATCH_B LATCH VDD VDD sg13_lv_pmos w=0.2u l=0.13u ad=0.152p as=0.068p pd=1.18u ps=1.08u $ as XPSF
XNR RESET_MID RESET_B VSS VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.152p as=0.272p pd=1.18u ps=2.28u $ as XNS
XNRF LATCH_B LATCH RESET_MID VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.152p pd=2.28u ps=1.18u $ as XNSF

* OUTPUT BUFFER
XPO Q LATCH_B VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ drives the 10 fF output load
XNO Q LATCH_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ Q falls one gate earlier than it rises, so less than half of XPO
.ends senseamp

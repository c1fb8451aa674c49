march test of the whole macro, checkerboard and inverse on every row
* Written by benches/make_decks.py; edit that script, not this deck.

* SEQUENCER RTL
* Icarus runs rtl/sequencer.sv in place of its gates, whose CLK400 activity would set most time steps.
* The sequencer's own output stage is a kit buffer, so the macro's control drivers see real edges.
.subckt sequencer CLK400 CLK50 RST_N CE WE PRE_B WLEN SAE WEN VDD VSS
AIN [RST_N CE WE] [RST_N_D CE_D WE_D] sequencer_in
ARTL [CLK400 CLK50 RST_N_D CE_D WE_D] [PRE_B_D WLEN_D SAE_D WEN_D] sequencer_rtl
AOUT [PRE_B_D WLEN_D SAE_D WEN_D] [PRE_B_A WLEN_A SAE_A WEN_A] sequencer_out
XOPRE PRE_B PRE_B_A VDD VSS sg13g2_buf_2
XOWLEN WLEN WLEN_A VDD VSS sg13g2_buf_2
XOSAE SAE SAE_A VDD VSS sg13g2_buf_2
XOWEN WEN WEN_A VDD VSS sg13g2_buf_2
.ends sequencer
.model sequencer_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12)
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer/sequencer_cosim.vvp"]
.model sequencer_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.include cells/baolatch.spice

* The bench's drivers and loads have a supply of their own, so VDD feeds the macro alone.
* VDDD is the macro's sequencer supply, tied to the same level.
VDD VDD 0 {vdd}
VDDD VDDD 0 {vdd}
VDRV VDRV 0 {vdd}

* THE MACRO WITH COLUMNS 0 TO 14 IN GROUPS
* Written from the baolatch subcircuit of cells/baolatch.spice. The columns of a group carry the
* same data at every access, so each group runs as one column whose cells, precharge, write driver
* and sense amplifier carry m, one for each column, and whose bitline loads are repeated.
.subckt macro_parity CLK400 CLK50 RST_N CE WE A0 A1 A2 A3 DE DO D15 QE QO Q15 VDD VDDD VSS
XSEQ CLK400 CLK50 RST_N CE WE PRE_B WLEN SAE WEN VDDD VSS sequencer
XDPRE PRE_COL PRE_B VDD VSS sg13g2_buf_16
XDSAE SAE_COL SAE VDD VSS sg13g2_buf_16
XDWEN WEN_COL WEN VDD VSS sg13g2_buf_8
XDWLEN WLEN_ROW WLEN VDD VSS sg13g2_buf_4
XCPRE PRE_COL VSS cparasitic c=19.2f
XCSAE SAE_COL VSS cparasitic c=19.2f
XCWEN WEN_COL VSS cparasitic c=19.2f
XDEC A0 A1 A2 A3 WLEN_ROW WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS decoder
XRS0 WL0 WEN_COL VDDC0 VDD VSS rowsupply
XRS1 WL1 WEN_COL VDDC1 VDD VSS rowsupply
XRS2 WL2 WEN_COL VDDC2 VDD VSS rowsupply
XRS3 WL3 WEN_COL VDDC3 VDD VSS rowsupply
XRS4 WL4 WEN_COL VDDC4 VDD VSS rowsupply
XRS5 WL5 WEN_COL VDDC5 VDD VSS rowsupply
XRS6 WL6 WEN_COL VDDC6 VDD VSS rowsupply
XRS7 WL7 WEN_COL VDDC7 VDD VSS rowsupply
XRS8 WL8 WEN_COL VDDC8 VDD VSS rowsupply
XRS9 WL9 WEN_COL VDDC9 VDD VSS rowsupply
XRS10 WL10 WEN_COL VDDC10 VDD VSS rowsupply
XRS11 WL11 WEN_COL VDDC11 VDD VSS rowsupply
XRS12 WL12 WEN_COL VDDC12 VDD VSS rowsupply
XRS13 WL13 WEN_COL VDDC13 VDD VSS rowsupply
XRS14 WL14 WEN_COL VDDC14 VDD VSS rowsupply
XRS15 WL15 WEN_COL VDDC15 VDD VSS rowsupply
XCOL15 BL15 BLB15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15 VDD VSS bitcol
XRL0 WL0 VDDC0 VSS row_load
XRL1 WL1 VDDC1 VSS row_load
XRL2 WL2 VDDC2 VSS row_load
XRL3 WL3 VDDC3 VSS row_load
XRL4 WL4 VDDC4 VSS row_load
XRL5 WL5 VDDC5 VSS row_load
XRL6 WL6 VDDC6 VSS row_load
XRL7 WL7 VDDC7 VSS row_load
XRL8 WL8 VDDC8 VSS row_load
XRL9 WL9 VDDC9 VSS row_load
XRL10 WL10 VDDC10 VSS row_load
XRL11 WL11 VDDC11 VSS row_load
XRL12 WL12 VDDC12 VSS row_load
XRL13 WL13 VDDC13 VSS row_load
XRL14 WL14 VDDC14 VSS row_load
XCWL15 WL15 VSS cparasitic c=16f
XCVC15 VDDC15 VSS cparasitic c=48f
XPRE15 BL15 BLB15 PRE_COL VDD precharge
XWD15 BL15 BLB15 D15 WEN_COL VDD VSS writedrv
XSA15 BL15 BLB15 SAE_COL Q15 VDD VSS senseamp
* Columns 0, 2, 4, 6, 8, 10, 12, 14 as one of 8
XR15CE BLE BLBE WL15 VDDC15 VDD VSS rhbd10t m=8
XBLLE_0 BLE BLBE VSS bitline_load
XBLLE_2 BLE BLBE VSS bitline_load
XBLLE_4 BLE BLBE VSS bitline_load
XBLLE_6 BLE BLBE VSS bitline_load
XBLLE_8 BLE BLBE VSS bitline_load
XBLLE_10 BLE BLBE VSS bitline_load
XBLLE_12 BLE BLBE VSS bitline_load
XBLLE_14 BLE BLBE VSS bitline_load
XPREE BLE BLBE PRE_COL VDD precharge m=8
XWDE BLE BLBE DE WEN_COL VDD VSS writedrv m=8
XSAE BLE BLBE SAE_COL QE VDD VSS senseamp m=8
* Columns 1, 3, 5, 7, 9, 11, 13 as one of 7
XR15CO BLO BLBO WL15 VDDC15 VDD VSS rhbd10t m=7
XBLLO_1 BLO BLBO VSS bitline_load
XBLLO_3 BLO BLBO VSS bitline_load
XBLLO_5 BLO BLBO VSS bitline_load
XBLLO_7 BLO BLBO VSS bitline_load
XBLLO_9 BLO BLBO VSS bitline_load
XBLLO_11 BLO BLBO VSS bitline_load
XBLLO_13 BLO BLBO VSS bitline_load
XPREO BLO BLBO PRE_COL VDD precharge m=7
XWDO BLO BLBO DO WEN_COL VDD VSS writedrv m=7
XSAO BLO BLBO SAE_COL QO VDD VSS senseamp m=7
.ends macro_parity

* CLOCKS AND RESET
VCLOCK_CONTROL CLOCK_CONTROL 0 0
ACLK400 CLOCK_CONTROL CLK400 clock_400
ACLK50 CLOCK_CONTROL CLK50 clock_50
.model clock_400 d_osc(cntl_array=[-1 1] freq_array=[400e6 400e6] duty_cycle=0.5 init_phase=180 rise_delay=1e-12 fall_delay=1e-12)
.model clock_50 d_osc(cntl_array=[-1 1] freq_array=[50e6 50e6] duty_cycle=0.5 init_phase=180 rise_delay=1e-12 fall_delay=1e-12)
VRST RST_SRC 0 pwl(0 0 25.0n 0 25.05n {vdd})

* INPUTS
VCE CE_SRC 0 pwl(0n 0 50.5n 0 50.55n {vdd} 1330.5n {vdd} 1330.55n 0 1360n 0)
VWE WE_SRC 0 pwl(0n 0 50.5n 0 50.55n {vdd} 370.5n {vdd} 370.55n 0 390.5n 0 390.55n {vdd} 410.5n {vdd} 410.55n 0 430.5n 0 430.55n {vdd} 450.5n {vdd} 450.55n 0 470.5n 0 470.55n {vdd} 490.5n {vdd} 490.55n 0 510.5n 0 510.55n {vdd} 530.5n {vdd} 530.55n 0 550.5n 0 550.55n {vdd} 570.5n {vdd} 570.55n 0 590.5n 0 590.55n {vdd} 610.5n {vdd} 610.55n 0 630.5n 0 630.55n {vdd} 650.5n {vdd} 650.55n 0 670.5n 0 670.55n {vdd} 690.5n {vdd} 690.55n 0 710.5n 0 710.55n {vdd} 730.5n {vdd} 730.55n 0 750.5n 0 750.55n {vdd} 770.5n {vdd} 770.55n 0 790.5n 0 790.55n {vdd} 810.5n {vdd} 810.55n 0 830.5n 0 830.55n {vdd} 850.5n {vdd} 850.55n 0 870.5n 0 870.55n {vdd} 890.5n {vdd} 890.55n 0 910.5n 0 910.55n {vdd} 930.5n {vdd} 930.55n 0 950.5n 0 950.55n {vdd} 970.5n {vdd} 970.55n 0 990.5n 0 990.55n {vdd} 1010.5n {vdd} 1010.55n 0 1360n 0)
VA0 A0_SRC 0 pwl(0n 0 70.5n 0 70.55n {vdd} 90.5n {vdd} 90.55n 0 110.5n 0 110.55n {vdd} 130.5n {vdd} 130.55n 0 150.5n 0 150.55n {vdd} 170.5n {vdd} 170.55n 0 190.5n 0 190.55n {vdd} 210.5n {vdd} 210.55n 0 230.5n 0 230.55n {vdd} 250.5n {vdd} 250.55n 0 270.5n 0 270.55n {vdd} 290.5n {vdd} 290.55n 0 310.5n 0 310.55n {vdd} 330.5n {vdd} 330.55n 0 350.5n 0 350.55n {vdd} 370.5n {vdd} 370.55n 0 410.5n 0 410.55n {vdd} 450.5n {vdd} 450.55n 0 490.5n 0 490.55n {vdd} 530.5n {vdd} 530.55n 0 570.5n 0 570.55n {vdd} 610.5n {vdd} 610.55n 0 650.5n 0 650.55n {vdd} 690.5n {vdd} 690.55n 0 730.5n 0 730.55n {vdd} 770.5n {vdd} 770.55n 0 810.5n 0 810.55n {vdd} 850.5n {vdd} 850.55n 0 890.5n 0 890.55n {vdd} 930.5n {vdd} 930.55n 0 970.5n 0 970.55n {vdd} 1030.5n {vdd} 1030.55n 0 1050.5n 0 1050.55n {vdd} 1070.5n {vdd} 1070.55n 0 1090.5n 0 1090.55n {vdd} 1110.5n {vdd} 1110.55n 0 1130.5n 0 1130.55n {vdd} 1150.5n {vdd} 1150.55n 0 1170.5n 0 1170.55n {vdd} 1190.5n {vdd} 1190.55n 0 1210.5n 0 1210.55n {vdd} 1230.5n {vdd} 1230.55n 0 1250.5n 0 1250.55n {vdd} 1270.5n {vdd} 1270.55n 0 1290.5n 0 1290.55n {vdd} 1310.5n {vdd} 1310.55n 0 1360n 0)
VA1 A1_SRC 0 pwl(0n 0 90.5n 0 90.55n {vdd} 130.5n {vdd} 130.55n 0 170.5n 0 170.55n {vdd} 210.5n {vdd} 210.55n 0 250.5n 0 250.55n {vdd} 290.5n {vdd} 290.55n 0 330.5n 0 330.55n {vdd} 370.5n {vdd} 370.55n 0 450.5n 0 450.55n {vdd} 530.5n {vdd} 530.55n 0 610.5n 0 610.55n {vdd} 690.5n {vdd} 690.55n 0 770.5n 0 770.55n {vdd} 850.5n {vdd} 850.55n 0 930.5n 0 930.55n {vdd} 1050.5n {vdd} 1050.55n 0 1090.5n 0 1090.55n {vdd} 1130.5n {vdd} 1130.55n 0 1170.5n 0 1170.55n {vdd} 1210.5n {vdd} 1210.55n 0 1250.5n 0 1250.55n {vdd} 1290.5n {vdd} 1290.55n 0 1360n 0)
VA2 A2_SRC 0 pwl(0n 0 130.5n 0 130.55n {vdd} 210.5n {vdd} 210.55n 0 290.5n 0 290.55n {vdd} 370.5n {vdd} 370.55n 0 530.5n 0 530.55n {vdd} 690.5n {vdd} 690.55n 0 850.5n 0 850.55n {vdd} 1090.5n {vdd} 1090.55n 0 1170.5n 0 1170.55n {vdd} 1250.5n {vdd} 1250.55n 0 1360n 0)
VA3 A3_SRC 0 pwl(0n 0 210.5n 0 210.55n {vdd} 370.5n {vdd} 370.55n 0 690.5n 0 690.55n {vdd} 1170.5n {vdd} 1170.55n 0 1360n 0)
VDE DE_SRC 0 pwl(0n 0 70.5n 0 70.55n {vdd} 90.5n {vdd} 90.55n 0 110.5n 0 110.55n {vdd} 130.5n {vdd} 130.55n 0 150.5n 0 150.55n {vdd} 170.5n {vdd} 170.55n 0 190.5n 0 190.55n {vdd} 210.5n {vdd} 210.55n 0 230.5n 0 230.55n {vdd} 250.5n {vdd} 250.55n 0 270.5n 0 270.55n {vdd} 290.5n {vdd} 290.55n 0 310.5n 0 310.55n {vdd} 330.5n {vdd} 330.55n 0 350.5n 0 350.55n {vdd} 430.5n {vdd} 430.55n 0 470.5n 0 470.55n {vdd} 510.5n {vdd} 510.55n 0 550.5n 0 550.55n {vdd} 590.5n {vdd} 590.55n 0 630.5n 0 630.55n {vdd} 670.5n {vdd} 670.55n 0 710.5n 0 710.55n {vdd} 750.5n {vdd} 750.55n 0 790.5n 0 790.55n {vdd} 830.5n {vdd} 830.55n 0 870.5n 0 870.55n {vdd} 910.5n {vdd} 910.55n 0 950.5n 0 950.55n {vdd} 990.5n {vdd} 990.55n 0 1360n 0)
VDO DO_SRC 0 pwl(0n 0 50.5n 0 50.55n {vdd} 70.5n {vdd} 70.55n 0 90.5n 0 90.55n {vdd} 110.5n {vdd} 110.55n 0 130.5n 0 130.55n {vdd} 150.5n {vdd} 150.55n 0 170.5n 0 170.55n {vdd} 190.5n {vdd} 190.55n 0 210.5n 0 210.55n {vdd} 230.5n {vdd} 230.55n 0 250.5n 0 250.55n {vdd} 270.5n {vdd} 270.55n 0 290.5n 0 290.55n {vdd} 310.5n {vdd} 310.55n 0 330.5n 0 330.55n {vdd} 350.5n {vdd} 350.55n 0 430.5n 0 430.55n {vdd} 470.5n {vdd} 470.55n 0 510.5n 0 510.55n {vdd} 550.5n {vdd} 550.55n 0 590.5n 0 590.55n {vdd} 630.5n {vdd} 630.55n 0 670.5n 0 670.55n {vdd} 710.5n {vdd} 710.55n 0 750.5n 0 750.55n {vdd} 790.5n {vdd} 790.55n 0 830.5n 0 830.55n {vdd} 870.5n {vdd} 870.55n 0 910.5n 0 910.55n {vdd} 950.5n {vdd} 950.55n 0 990.5n 0 990.55n {vdd} 1360n {vdd})
VD15 D15_SRC 0 pwl(0n 0 50.5n 0 50.55n {vdd} 70.5n {vdd} 70.55n 0 90.5n 0 90.55n {vdd} 110.5n {vdd} 110.55n 0 130.5n 0 130.55n {vdd} 150.5n {vdd} 150.55n 0 170.5n 0 170.55n {vdd} 190.5n {vdd} 190.55n 0 210.5n 0 210.55n {vdd} 230.5n {vdd} 230.55n 0 250.5n 0 250.55n {vdd} 270.5n {vdd} 270.55n 0 290.5n 0 290.55n {vdd} 310.5n {vdd} 310.55n 0 330.5n 0 330.55n {vdd} 350.5n {vdd} 350.55n 0 430.5n 0 430.55n {vdd} 470.5n {vdd} 470.55n 0 510.5n 0 510.55n {vdd} 550.5n {vdd} 550.55n 0 590.5n 0 590.55n {vdd} 630.5n {vdd} 630.55n 0 670.5n 0 670.55n {vdd} 710.5n {vdd} 710.55n 0 750.5n 0 750.55n {vdd} 790.5n {vdd} 790.55n 0 830.5n 0 830.55n {vdd} 870.5n {vdd} 870.55n 0 910.5n 0 910.55n {vdd} 950.5n {vdd} 950.55n 0 990.5n 0 990.55n {vdd} 1360n {vdd})

* INPUT DRIVERS
XIRST RST_N RST_SRC VDRV 0 sg13g2_buf_2
XICE CE CE_SRC VDRV 0 sg13g2_buf_2
XIWE WE WE_SRC VDRV 0 sg13g2_buf_2
XIA0 A0 A0_SRC VDRV 0 sg13g2_buf_2
XIA1 A1 A1_SRC VDRV 0 sg13g2_buf_2
XIA2 A2 A2_SRC VDRV 0 sg13g2_buf_2
XIA3 A3 A3_SRC VDRV 0 sg13g2_buf_2
XIDE DE DE_SRC VDRV 0 sg13g2_buf_2 m=8
XIDO DO DO_SRC VDRV 0 sg13g2_buf_2 m=7
XID15 D15 D15_SRC VDRV 0 sg13g2_buf_2

* MACRO AND OUTPUT LOADS
XDUT CLK400 CLK50 RST_N CE WE A0 A1 A2 A3 DE DO D15 QE QO Q15 VDD VDDD 0 macro_parity
XLQE QLE QE VDRV 0 sg13g2_inv_1 m=8
XCQE QE 0 cparasitic c=64f
XLQO QLO QO VDRV 0 sg13g2_inv_1 m=7
XCQO QO 0 cparasitic c=56f
XLQ15 QL15 Q15 VDRV 0 sg13g2_inv_1
XCQ15 Q15 0 cparasitic c=8f

.option method=gear klu
.control
* ngspice drops trtol to 1 where XSPICE devices are present; keep the default of 7.
set xtrtol=7
save v(VDD) v(QE) v(QO) v(Q15)
tran 20p 1360n 0 1n
rusage time
let supply = v(VDD)[0]
let errors = 0
meas tran q_16_15 find v(Q15) at=395n
let errors = errors + 1*(q_16_15 lt 0.9*supply)
meas tran q_18_15 find v(Q15) at=435n
let errors = errors + 1*(q_18_15 gt 0.1*supply)
meas tran q_20_15 find v(Q15) at=475n
let errors = errors + 1*(q_20_15 lt 0.9*supply)
meas tran q_22_15 find v(Q15) at=515n
let errors = errors + 1*(q_22_15 gt 0.1*supply)
meas tran q_24_15 find v(Q15) at=555n
let errors = errors + 1*(q_24_15 lt 0.9*supply)
meas tran q_26_15 find v(Q15) at=595n
let errors = errors + 1*(q_26_15 gt 0.1*supply)
meas tran q_28_15 find v(Q15) at=635n
let errors = errors + 1*(q_28_15 lt 0.9*supply)
meas tran q_30_15 find v(Q15) at=675n
let errors = errors + 1*(q_30_15 gt 0.1*supply)
meas tran q_32_15 find v(Q15) at=715n
let errors = errors + 1*(q_32_15 lt 0.9*supply)
meas tran q_34_15 find v(Q15) at=755n
let errors = errors + 1*(q_34_15 gt 0.1*supply)
meas tran q_36_15 find v(Q15) at=795n
let errors = errors + 1*(q_36_15 lt 0.9*supply)
meas tran q_38_15 find v(Q15) at=835n
let errors = errors + 1*(q_38_15 gt 0.1*supply)
meas tran q_40_15 find v(Q15) at=875n
let errors = errors + 1*(q_40_15 lt 0.9*supply)
meas tran q_42_15 find v(Q15) at=915n
let errors = errors + 1*(q_42_15 gt 0.1*supply)
meas tran q_44_15 find v(Q15) at=955n
let errors = errors + 1*(q_44_15 lt 0.9*supply)
meas tran q_46_E find v(QE) at=995n
let errors = errors + 8*(q_46_E lt 0.9*supply)
meas tran q_46_O find v(QO) at=995n
let errors = errors + 7*(q_46_O gt 0.1*supply)
meas tran q_46_15 find v(Q15) at=995n
let errors = errors + 1*(q_46_15 gt 0.1*supply)
meas tran q_48_E find v(QE) at=1035n
let errors = errors + 8*(q_48_E gt 0.1*supply)
meas tran q_48_O find v(QO) at=1035n
let errors = errors + 7*(q_48_O lt 0.9*supply)
meas tran q_48_15 find v(Q15) at=1035n
let errors = errors + 1*(q_48_15 lt 0.9*supply)
meas tran q_49_15 find v(Q15) at=1055n
let errors = errors + 1*(q_49_15 gt 0.1*supply)
meas tran q_50_15 find v(Q15) at=1075n
let errors = errors + 1*(q_50_15 lt 0.9*supply)
meas tran q_51_15 find v(Q15) at=1095n
let errors = errors + 1*(q_51_15 gt 0.1*supply)
meas tran q_52_15 find v(Q15) at=1115n
let errors = errors + 1*(q_52_15 lt 0.9*supply)
meas tran q_53_15 find v(Q15) at=1135n
let errors = errors + 1*(q_53_15 gt 0.1*supply)
meas tran q_54_15 find v(Q15) at=1155n
let errors = errors + 1*(q_54_15 lt 0.9*supply)
meas tran q_55_15 find v(Q15) at=1175n
let errors = errors + 1*(q_55_15 gt 0.1*supply)
meas tran q_56_15 find v(Q15) at=1195n
let errors = errors + 1*(q_56_15 lt 0.9*supply)
meas tran q_57_15 find v(Q15) at=1215n
let errors = errors + 1*(q_57_15 gt 0.1*supply)
meas tran q_58_15 find v(Q15) at=1235n
let errors = errors + 1*(q_58_15 lt 0.9*supply)
meas tran q_59_15 find v(Q15) at=1255n
let errors = errors + 1*(q_59_15 gt 0.1*supply)
meas tran q_60_15 find v(Q15) at=1275n
let errors = errors + 1*(q_60_15 lt 0.9*supply)
meas tran q_61_15 find v(Q15) at=1295n
let errors = errors + 1*(q_61_15 gt 0.1*supply)
meas tran q_62_15 find v(Q15) at=1315n
let errors = errors + 1*(q_62_15 lt 0.9*supply)
meas tran q_63_15 find v(Q15) at=1335n
let errors = errors + 1*(q_63_15 gt 0.1*supply)
print errors
.endc
.end

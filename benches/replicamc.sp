split at SAE of the replica-timed read under mismatch, row 15 of two drawn columns
* Written by benches/make_decks.py; edit that script, not this deck.

.include cells/baolatch.spice

VDD VDD 0 {vdd}
VDRV VDRV 0 {vdd}

* READ PATH
* Rows 0 to 14 never rise here, so their rails are VDD.
.subckt replica_read PRE_B WLEN SAE WEN A0 A1 A2 A3 D14 D15 Q14 Q15 VDD VSS
XDPRE PRE_COL PRE_B VDD VSS sg13g2_buf_16
XDSAE SAE_COL SAE VDD VSS sg13g2_buf_16
XDWEN WEN_COL WEN VDD VSS sg13g2_buf_8
XDWLEN WLEN_ROW WLEN VDD VSS sg13g2_buf_4
XCPRE PRE_COL VSS cparasitic c=19.2f
XCSAE SAE_COL VSS cparasitic c=19.2f
XCWEN WEN_COL VSS cparasitic c=19.2f
XDEC A0 A1 A2 A3 WLEN_ROW READ STOP RWL WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS decoder
XRS15 WL15 WEN_COL VDDC15 VDD VSS rowsupply
XCOL15 BL15 BLB15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDDC15 VDD VSS bitcol
XPRE15 BL15 BLB15 PRE_COL VDD precharge
XWD15 BL15 BLB15 D15 WEN_COL VDD VSS writedrv
XSA15 BL15 BLB15 SAE_COL Q15 VDD VSS senseamp
XRCOL DBL VDD RWL VDD VSS replica_column
XRPRE DBL VDD PRE_COL VDD precharge
XRSTOP DBL WEN_COL READ STOP VDD VSS replica_stop
XCOL14 BL14 BLB14 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDDC15 VDD VSS bitcol
XPRE14 BL14 BLB14 PRE_COL VDD precharge
XWD14 BL14 BLB14 D14 WEN_COL VDD VSS writedrv
XSA14 BL14 BLB14 SAE_COL Q14 VDD VSS senseamp
* The other 14 cells of row 15, and the other 14 columns' control inputs
XROW15 WL15 VDDC15 VSS row_load
XCG0 PRE_COL SAE_COL WEN_COL VDD VSS column_gates
XCG1 PRE_COL SAE_COL WEN_COL VDD VSS column_gates
XCG2 PRE_COL SAE_COL WEN_COL VDD VSS column_gates
XCG3 PRE_COL SAE_COL WEN_COL VDD VSS column_gates
XCG4 PRE_COL SAE_COL WEN_COL VDD VSS column_gates
XCG5 PRE_COL SAE_COL WEN_COL VDD VSS column_gates
XCG6 PRE_COL SAE_COL WEN_COL VDD VSS column_gates
XCG7 PRE_COL SAE_COL WEN_COL VDD VSS column_gates
XCG8 PRE_COL SAE_COL WEN_COL VDD VSS column_gates
XCG9 PRE_COL SAE_COL WEN_COL VDD VSS column_gates
XCG10 PRE_COL SAE_COL WEN_COL VDD VSS column_gates
XCG11 PRE_COL SAE_COL WEN_COL VDD VSS column_gates
XCG12 PRE_COL SAE_COL WEN_COL VDD VSS column_gates
XCG13 PRE_COL SAE_COL WEN_COL VDD VSS column_gates
.ends replica_read

* CONTROL INPUTS OF ONE COLUMN
* Stands for the precharge, sense amplifier and write driver of a column that the bench leaves out.
.subckt column_gates PRE_B SAE WEN VDD VSS
XPRECHARGE_0 VDD PRE_B VDD VDD sg13_lv_pmos w=2.5u l=0.13u ad=0.85p as=0.85p pd=7.04u ps=7.04u
XSENSEAMP_0 VSS SAE VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSENSEAMP_1 VDD SAE VDD VDD sg13_lv_pmos w=0.8u l=0.13u ad=0.326p as=0.272p pd=3.92u ps=4.32u
XWRITEDRV_0 VSS WEN VSS VSS sg13_lv_nmos w=2.4u l=0.13u ad=0.816p as=0.408p pd=6.16u ps=3.08u
XWRITEDRV_1 VDD WEN VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=3.36u ps=3.36u
.ends column_gates

* CONTROLS
VPRE PRE_SRC 0 pwl(0 0 0.5n 0 0.55n {vdd})
VWLEN WLEN_SRC 0 pwl(0 0 0.6n 0 0.65n {vdd})
VSAE SAE_SRC 0 pwl(0 0 2.6n 0 2.65n {vdd})
VLOW LOW 0 0
VHIGH HIGH 0 {vdd}
XIPRE PRE_B PRE_SRC VDRV 0 sg13g2_buf_2
XIWLEN WLEN WLEN_SRC VDRV 0 sg13g2_buf_2
XISAE SAE SAE_SRC VDRV 0 sg13g2_buf_2
XIWEN WEN LOW VDRV 0 sg13g2_buf_2
XIA0 A0 HIGH VDRV 0 sg13g2_buf_2
XIA1 A1 HIGH VDRV 0 sg13g2_buf_2
XIA2 A2 HIGH VDRV 0 sg13g2_buf_2
XIA3 A3 HIGH VDRV 0 sg13g2_buf_2
XID14 D14 LOW VDRV 0 sg13g2_buf_2
XID15 D15 LOW VDRV 0 sg13g2_buf_2

XDUT PRE_B WLEN SAE WEN A0 A1 A2 A3 D14 D15 Q14 Q15 VDD 0 replica_read
XCQ14 Q14 0 cparasitic c=8f
XCQ15 Q15 0 cparasitic c=8f

* STARTING STATE
.ic v(xdut.xcol15.xc0_i1)=0 v(xdut.xcol15.xc0_i3)=0 v(xdut.xcol15.xc0_i2)={vdd} v(xdut.xcol15.xc0_i4)={vdd}
.ic v(xdut.xcol15.xc1_i1)=0 v(xdut.xcol15.xc1_i3)=0 v(xdut.xcol15.xc1_i2)={vdd} v(xdut.xcol15.xc1_i4)={vdd}
.ic v(xdut.xcol15.xc2_i1)=0 v(xdut.xcol15.xc2_i3)=0 v(xdut.xcol15.xc2_i2)={vdd} v(xdut.xcol15.xc2_i4)={vdd}
.ic v(xdut.xcol15.xc3_i1)=0 v(xdut.xcol15.xc3_i3)=0 v(xdut.xcol15.xc3_i2)={vdd} v(xdut.xcol15.xc3_i4)={vdd}
.ic v(xdut.xcol15.xc4_i1)=0 v(xdut.xcol15.xc4_i3)=0 v(xdut.xcol15.xc4_i2)={vdd} v(xdut.xcol15.xc4_i4)={vdd}
.ic v(xdut.xcol15.xc5_i1)=0 v(xdut.xcol15.xc5_i3)=0 v(xdut.xcol15.xc5_i2)={vdd} v(xdut.xcol15.xc5_i4)={vdd}
.ic v(xdut.xcol15.xc6_i1)=0 v(xdut.xcol15.xc6_i3)=0 v(xdut.xcol15.xc6_i2)={vdd} v(xdut.xcol15.xc6_i4)={vdd}
.ic v(xdut.xcol15.xc7_i1)=0 v(xdut.xcol15.xc7_i3)=0 v(xdut.xcol15.xc7_i2)={vdd} v(xdut.xcol15.xc7_i4)={vdd}
.ic v(xdut.xcol15.xc8_i1)=0 v(xdut.xcol15.xc8_i3)=0 v(xdut.xcol15.xc8_i2)={vdd} v(xdut.xcol15.xc8_i4)={vdd}
.ic v(xdut.xcol15.xc9_i1)=0 v(xdut.xcol15.xc9_i3)=0 v(xdut.xcol15.xc9_i2)={vdd} v(xdut.xcol15.xc9_i4)={vdd}
.ic v(xdut.xcol15.xc10_i1)=0 v(xdut.xcol15.xc10_i3)=0 v(xdut.xcol15.xc10_i2)={vdd} v(xdut.xcol15.xc10_i4)={vdd}
.ic v(xdut.xcol15.xc11_i1)=0 v(xdut.xcol15.xc11_i3)=0 v(xdut.xcol15.xc11_i2)={vdd} v(xdut.xcol15.xc11_i4)={vdd}
.ic v(xdut.xcol15.xc12_i1)=0 v(xdut.xcol15.xc12_i3)=0 v(xdut.xcol15.xc12_i2)={vdd} v(xdut.xcol15.xc12_i4)={vdd}
.ic v(xdut.xcol15.xc13_i1)=0 v(xdut.xcol15.xc13_i3)=0 v(xdut.xcol15.xc13_i2)={vdd} v(xdut.xcol15.xc13_i4)={vdd}
.ic v(xdut.xcol15.xc14_i1)=0 v(xdut.xcol15.xc14_i3)=0 v(xdut.xcol15.xc14_i2)={vdd} v(xdut.xcol15.xc14_i4)={vdd}
.ic v(xdut.xcol15.xc15_i1)={vdd} v(xdut.xcol15.xc15_i3)={vdd} v(xdut.xcol15.xc15_i2)=0 v(xdut.xcol15.xc15_i4)=0
.ic v(xdut.bl15)={vdd} v(xdut.blb15)={vdd}
.ic v(xdut.xcol14.xc0_i1)={vdd} v(xdut.xcol14.xc0_i3)={vdd} v(xdut.xcol14.xc0_i2)=0 v(xdut.xcol14.xc0_i4)=0
.ic v(xdut.xcol14.xc1_i1)={vdd} v(xdut.xcol14.xc1_i3)={vdd} v(xdut.xcol14.xc1_i2)=0 v(xdut.xcol14.xc1_i4)=0
.ic v(xdut.xcol14.xc2_i1)={vdd} v(xdut.xcol14.xc2_i3)={vdd} v(xdut.xcol14.xc2_i2)=0 v(xdut.xcol14.xc2_i4)=0
.ic v(xdut.xcol14.xc3_i1)={vdd} v(xdut.xcol14.xc3_i3)={vdd} v(xdut.xcol14.xc3_i2)=0 v(xdut.xcol14.xc3_i4)=0
.ic v(xdut.xcol14.xc4_i1)={vdd} v(xdut.xcol14.xc4_i3)={vdd} v(xdut.xcol14.xc4_i2)=0 v(xdut.xcol14.xc4_i4)=0
.ic v(xdut.xcol14.xc5_i1)={vdd} v(xdut.xcol14.xc5_i3)={vdd} v(xdut.xcol14.xc5_i2)=0 v(xdut.xcol14.xc5_i4)=0
.ic v(xdut.xcol14.xc6_i1)={vdd} v(xdut.xcol14.xc6_i3)={vdd} v(xdut.xcol14.xc6_i2)=0 v(xdut.xcol14.xc6_i4)=0
.ic v(xdut.xcol14.xc7_i1)={vdd} v(xdut.xcol14.xc7_i3)={vdd} v(xdut.xcol14.xc7_i2)=0 v(xdut.xcol14.xc7_i4)=0
.ic v(xdut.xcol14.xc8_i1)={vdd} v(xdut.xcol14.xc8_i3)={vdd} v(xdut.xcol14.xc8_i2)=0 v(xdut.xcol14.xc8_i4)=0
.ic v(xdut.xcol14.xc9_i1)={vdd} v(xdut.xcol14.xc9_i3)={vdd} v(xdut.xcol14.xc9_i2)=0 v(xdut.xcol14.xc9_i4)=0
.ic v(xdut.xcol14.xc10_i1)={vdd} v(xdut.xcol14.xc10_i3)={vdd} v(xdut.xcol14.xc10_i2)=0 v(xdut.xcol14.xc10_i4)=0
.ic v(xdut.xcol14.xc11_i1)={vdd} v(xdut.xcol14.xc11_i3)={vdd} v(xdut.xcol14.xc11_i2)=0 v(xdut.xcol14.xc11_i4)=0
.ic v(xdut.xcol14.xc12_i1)={vdd} v(xdut.xcol14.xc12_i3)={vdd} v(xdut.xcol14.xc12_i2)=0 v(xdut.xcol14.xc12_i4)=0
.ic v(xdut.xcol14.xc13_i1)={vdd} v(xdut.xcol14.xc13_i3)={vdd} v(xdut.xcol14.xc13_i2)=0 v(xdut.xcol14.xc13_i4)=0
.ic v(xdut.xcol14.xc14_i1)={vdd} v(xdut.xcol14.xc14_i3)={vdd} v(xdut.xcol14.xc14_i2)=0 v(xdut.xcol14.xc14_i4)=0
.ic v(xdut.xcol14.xc15_i1)=0 v(xdut.xcol14.xc15_i3)=0 v(xdut.xcol14.xc15_i2)={vdd} v(xdut.xcol14.xc15_i4)={vdd}
.ic v(xdut.bl14)={vdd} v(xdut.blb14)={vdd}
.ic v(xdut.dbl)={vdd}

.option method=gear klu
.control
save v(VDD) v(xdut.sae_col) v(xdut.bl14) v(xdut.blb14) v(xdut.bl15) v(xdut.blb15) v(xdut.wl15)
tran 10p 3.2n 0 20p
let supply = v(VDD)[0]
meas tran sae when v(xdut.sae_col)=0.5*supply rise=1
meas tran wl_high max v(xdut.wl15)
meas tran bl15 find v(xdut.bl15) at=$&sae
meas tran blb15 find v(xdut.blb15) at=$&sae
meas tran bl14 find v(xdut.bl14) at=$&sae
meas tran blb14 find v(xdut.blb14) at=$&sae
* A read that goes the wrong way gives a negative split.
let split_1 = (blb15 - bl15)*1e3
let split_0 = (bl14 - blb14)*1e3
let split_mv = min(split_1, split_0)
let split_max_mv = max(split_1, split_0)
print split_mv split_max_mv split_1 split_0
.endc
.end

read access, bitline split and write time on the critical cell, row 15 of column 15, CLK50 lagging by 0 and 0.7 ns
* Written by benches/make_decks.py; edit that script, not this deck.

.include build/sequencer/sequencer.spice
.include cells/baolatch.spice

* The bench's drivers and loads have a supply of their own, so VDD feeds the macro alone.
* VDDD is the macro's sequencer supply, tied to the same level.
VDD VDD 0 {vdd}
VDDD VDDD 0 {vdd}
VDRV VDRV 0 {vdd}

* REDUCED TOP LEVEL
.subckt access_macro CLK400 CLK50 RST_N CE WE A0 A1 A2 A3 D15 Q15 VDD VDDD VSS
XSEQ CLK400 CLK50 RST_N CE WE PRE_B WLEN SAE WEN VDDD VSS sequencer
XDPRE PRE_COL PRE_B VDD VSS sg13g2_buf_16
XDSAE SAE_COL SAE VDD VSS sg13g2_buf_16
XDWEN WEN_COL WEN VDD VSS sg13g2_buf_8
XDWLEN WLEN_ROW WLEN VDD VSS sg13g2_buf_4
XCPRE PRE_COL VSS cparasitic c=19.2f
XCSAE SAE_COL VSS cparasitic c=19.2f
XCWEN WEN_COL VSS cparasitic c=19.2f
XDEC A0 A1 A2 A3 WLEN_ROW READ STOP RWL WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS decoder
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
XRCOL DBL VDD RWL VDD VSS replica_column
XRPRE DBL VDD PRE_COL VDD precharge
XRSTOP DBL WEN_COL READ STOP VDD VSS replica_stop
XPRE15 BL15 BLB15 PRE_COL VDD precharge
XWD15 BL15 BLB15 D15 WEN_COL VDD VSS writedrv
XSA15 BL15 BLB15 SAE_COL Q15 VDD VSS senseamp
* ROW 15 AND COLUMNS 0 TO 14 AS LOADS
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
XCG14 PRE_COL SAE_COL WEN_COL VDD VSS column_gates
.ends access_macro

* CONTROL INPUTS OF ONE COLUMN
* Stands for the precharge, sense amplifier and write driver of a column that the bench leaves out.
.subckt column_gates PRE_B SAE WEN VDD VSS
XPRECHARGE_0 VDD PRE_B VDD VDD sg13_lv_pmos w=2.5u l=0.13u ad=0.85p as=0.85p pd=7.04u ps=7.04u
XSENSEAMP_0 VSS SAE VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSENSEAMP_1 VDD SAE VDD VDD sg13_lv_pmos w=0.8u l=0.13u ad=0.326p as=0.272p pd=3.92u ps=4.32u
XWRITEDRV_0 VSS WEN VSS VSS sg13_lv_nmos w=2.4u l=0.13u ad=0.816p as=0.408p pd=6.16u ps=3.08u
XWRITEDRV_1 VDD WEN VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=3.36u ps=3.36u
.ends column_gates

* CLOCKS AND RESET
VCLK400 CLK400_SRC 0 pulse(0 {vdd} 0 0.05n 0.05n 1.2n 2.5n 78)
VCLK50 CLK50_SRC 0 pwl(0n {vdd} 10n {vdd} 10.05n 0 20n 0 20.05n {vdd} 30n {vdd} 30.05n 0 40n 0 40.05n {vdd} 50n {vdd} 50.05n 0 60n 0 60.05n {vdd} 70n {vdd} 70.05n 0 80n 0 80.05n {vdd} 90n {vdd} 90.05n 0 100n 0 100.05n {vdd} 110n {vdd} 110.05n 0 120.7n 0 120.75n {vdd} 130.7n {vdd} 130.75n 0 140.7n 0 140.75n {vdd} 150.7n {vdd} 150.75n 0 160.7n 0 160.75n {vdd} 170.7n {vdd} 170.75n 0 180.7n 0 180.75n {vdd} 190.7n {vdd} 190.75n 0 192.7n 0)
VRST RST_SRC 0 pwl(0 0 5.0n 0 5.05n {vdd})

* INPUTS
VCE CE_SRC 0 pwl(0n 0 32n 0 32.05n {vdd} 192.7n {vdd})
VWE WE_SRC 0 pwl(0n 0 32n 0 32.05n {vdd} 52n {vdd} 52.05n 0 72n 0 72.05n {vdd} 92n {vdd} 92.05n 0 112.7n 0 112.75n {vdd} 132.7n {vdd} 132.75n 0 152.7n 0 152.75n {vdd} 172.7n {vdd} 172.75n 0 192.7n 0)
VA0 A0_SRC 0 pwl(0n {vdd} 192.7n {vdd})
VA1 A1_SRC 0 pwl(0n {vdd} 192.7n {vdd})
VA2 A2_SRC 0 pwl(0n {vdd} 192.7n {vdd})
VA3 A3_SRC 0 pwl(0n {vdd} 192.7n {vdd})
VD15 D15_SRC 0 pwl(0n 0 72n 0 72.05n {vdd} 112.7n {vdd} 112.75n 0 152.7n 0 152.75n {vdd} 192.7n {vdd})

* INPUT DRIVERS
XICLK400 CLK400 CLK400_SRC VDRV 0 sg13g2_buf_2
XICLK50 CLK50 CLK50_SRC VDRV 0 sg13g2_buf_2
XIRST RST_N RST_SRC VDRV 0 sg13g2_buf_2
XICE CE CE_SRC VDRV 0 sg13g2_buf_2
XIWE WE WE_SRC VDRV 0 sg13g2_buf_2
XIA0 A0 A0_SRC VDRV 0 sg13g2_buf_2
XIA1 A1 A1_SRC VDRV 0 sg13g2_buf_2
XIA2 A2 A2_SRC VDRV 0 sg13g2_buf_2
XIA3 A3 A3_SRC VDRV 0 sg13g2_buf_2
XID15 D15 D15_SRC VDRV 0 sg13g2_buf_2

* MACRO AND OUTPUT LOAD
XDUT CLK400 CLK50 RST_N CE WE A0 A1 A2 A3 D15 Q15 VDD VDDD 0 access_macro
XLQ15 QL15 Q15 VDRV 0 sg13g2_inv_1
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
.ic v(xdut.xsa15.latch)={vdd} v(xdut.xsa15.latch_b)=0

.option method=gear reltol=5e-4 klu
.control
save v(VDD) v(CLK400) v(CLK50) v(Q15) v(xdut.wl15) v(xdut.sae_col) v(xdut.bl15) v(xdut.blb15) v(xdut.xcol15.xc15_i1) v(xdut.xcol15.xc15_i2) v(xdut.xcol15.xc15_i3) v(xdut.xcol15.xc15_i4)
tran 20p 192.7n 0 50p
let supply = v(VDD)[0]
meas tran clk50_lag0 when v(CLK50)=0.5*supply rise=1 td=39n
meas tran clk400_lag0 when v(CLK400)=0.5*supply rise=1 td=38.8n
let clk50_lag0_ns = (clk50_lag0 - clk400_lag0)*1e9
meas tran clk50_lag07 when v(CLK50)=0.5*supply rise=1 td=119.7n
meas tran clk400_lag07 when v(CLK400)=0.5*supply rise=1 td=119.5n
let clk50_lag07_ns = (clk50_lag07 - clk400_lag07)*1e9
meas tran wl_lag0_0 when v(xdut.wl15)=0.5*supply rise=1 td=39n
meas tran i1_lag0_0 when v(xdut.xcol15.xc15_i1)=0.1*supply fall=1 td=39n
meas tran i3_lag0_0 when v(xdut.xcol15.xc15_i3)=0.1*supply fall=1 td=39n
meas tran i2_lag0_0 when v(xdut.xcol15.xc15_i2)=0.9*supply rise=1 td=39n
meas tran i4_lag0_0 when v(xdut.xcol15.xc15_i4)=0.9*supply rise=1 td=39n
let flip_lag0_0 = max(max(i1_lag0_0, i3_lag0_0), max(i2_lag0_0, i4_lag0_0)) - wl_lag0_0
meas tran clk_lag0_1 when v(CLK50)=0.5*supply rise=1 td=59n
meas tran q_lag0_1 when v(Q15)=0.5*supply fall=1 td=59n
meas tran bl_lag0_1 find v(xdut.bl15) when v(xdut.sae_col)=0.5*supply rise=1 td=59n
meas tran blb_lag0_1 find v(xdut.blb15) when v(xdut.sae_col)=0.5*supply rise=1 td=59n
let read_lag0_1 = q_lag0_1 - clk_lag0_1
let split_lag0_1 = abs(bl_lag0_1 - blb_lag0_1)
meas tran wl_lag0_2 when v(xdut.wl15)=0.5*supply rise=1 td=79n
meas tran i1_lag0_2 when v(xdut.xcol15.xc15_i1)=0.9*supply rise=1 td=79n
meas tran i3_lag0_2 when v(xdut.xcol15.xc15_i3)=0.9*supply rise=1 td=79n
meas tran i2_lag0_2 when v(xdut.xcol15.xc15_i2)=0.1*supply fall=1 td=79n
meas tran i4_lag0_2 when v(xdut.xcol15.xc15_i4)=0.1*supply fall=1 td=79n
let flip_lag0_2 = max(max(i1_lag0_2, i3_lag0_2), max(i2_lag0_2, i4_lag0_2)) - wl_lag0_2
meas tran clk_lag0_3 when v(CLK50)=0.5*supply rise=1 td=99n
meas tran q_lag0_3 when v(Q15)=0.5*supply rise=1 td=99n
meas tran bl_lag0_3 find v(xdut.bl15) when v(xdut.sae_col)=0.5*supply rise=1 td=99n
meas tran blb_lag0_3 find v(xdut.blb15) when v(xdut.sae_col)=0.5*supply rise=1 td=99n
let read_lag0_3 = q_lag0_3 - clk_lag0_3
let split_lag0_3 = abs(bl_lag0_3 - blb_lag0_3)
meas tran wl_lag07_4 when v(xdut.wl15)=0.5*supply rise=1 td=119.7n
meas tran i1_lag07_4 when v(xdut.xcol15.xc15_i1)=0.1*supply fall=1 td=119.7n
meas tran i3_lag07_4 when v(xdut.xcol15.xc15_i3)=0.1*supply fall=1 td=119.7n
meas tran i2_lag07_4 when v(xdut.xcol15.xc15_i2)=0.9*supply rise=1 td=119.7n
meas tran i4_lag07_4 when v(xdut.xcol15.xc15_i4)=0.9*supply rise=1 td=119.7n
let flip_lag07_4 = max(max(i1_lag07_4, i3_lag07_4), max(i2_lag07_4, i4_lag07_4)) - wl_lag07_4
meas tran clk_lag07_5 when v(CLK50)=0.5*supply rise=1 td=139.7n
meas tran q_lag07_5 when v(Q15)=0.5*supply fall=1 td=139.7n
meas tran bl_lag07_5 find v(xdut.bl15) when v(xdut.sae_col)=0.5*supply rise=1 td=139.7n
meas tran blb_lag07_5 find v(xdut.blb15) when v(xdut.sae_col)=0.5*supply rise=1 td=139.7n
let read_lag07_5 = q_lag07_5 - clk_lag07_5
let split_lag07_5 = abs(bl_lag07_5 - blb_lag07_5)
meas tran wl_lag07_6 when v(xdut.wl15)=0.5*supply rise=1 td=159.7n
meas tran i1_lag07_6 when v(xdut.xcol15.xc15_i1)=0.9*supply rise=1 td=159.7n
meas tran i3_lag07_6 when v(xdut.xcol15.xc15_i3)=0.9*supply rise=1 td=159.7n
meas tran i2_lag07_6 when v(xdut.xcol15.xc15_i2)=0.1*supply fall=1 td=159.7n
meas tran i4_lag07_6 when v(xdut.xcol15.xc15_i4)=0.1*supply fall=1 td=159.7n
let flip_lag07_6 = max(max(i1_lag07_6, i3_lag07_6), max(i2_lag07_6, i4_lag07_6)) - wl_lag07_6
meas tran clk_lag07_7 when v(CLK50)=0.5*supply rise=1 td=179.7n
meas tran q_lag07_7 when v(Q15)=0.5*supply rise=1 td=179.7n
meas tran bl_lag07_7 find v(xdut.bl15) when v(xdut.sae_col)=0.5*supply rise=1 td=179.7n
meas tran blb_lag07_7 find v(xdut.blb15) when v(xdut.sae_col)=0.5*supply rise=1 td=179.7n
let read_lag07_7 = q_lag07_7 - clk_lag07_7
let split_lag07_7 = abs(bl_lag07_7 - blb_lag07_7)
let read_lag0_ns = max(read_lag0_1, read_lag0_3)*1e9
let split_lag0_mv = min(split_lag0_1, split_lag0_3)*1e3
let split_max_lag0_mv = max(split_lag0_1, split_lag0_3)*1e3
let write_lag0_ns = max(flip_lag0_0, flip_lag0_2)*1e9
let read_lag07_ns = max(read_lag07_5, read_lag07_7)*1e9
let split_lag07_mv = min(split_lag07_5, split_lag07_7)*1e3
let split_max_lag07_mv = max(split_lag07_5, split_lag07_7)*1e3
let write_lag07_ns = max(flip_lag07_4, flip_lag07_6)*1e9
let read_ns = max(read_lag0_ns, read_lag07_ns)
let split_mv = min(split_lag0_mv, split_lag07_mv)
let split_max_mv = max(split_max_lag0_mv, split_max_lag07_mv)
let write_ns = max(write_lag0_ns, write_lag07_ns)
print read_ns split_mv split_max_mv write_ns read_lag0_ns split_lag0_mv split_max_lag0_mv write_lag0_ns clk50_lag0_ns read_lag07_ns split_lag07_mv split_max_lag07_mv write_lag07_ns clk50_lag07_ns
.endc
.end

read access, bitline split and write time on the critical cell, row 15 of column 15
* Written by benches/make_decks.py; edit that script, not this deck.

.include build/sequencer/sequencer.spice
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
.subckt access_macro CLK400 CLK50 RST_N CE WE A0 A1 A2 A3 DG D15 QG Q15 VDD VDDD VSS
XSEQ CLK400 CLK50 RST_N CE WE PRE_B WLEN SAE WEN VDDD VSS sequencer
XDPRE PRE_COL PRE_B VDD VSS sg13g2_buf_16
XDSAE SAE_COL SAE VDD VSS sg13g2_buf_16
XDWEN WEN_COL WEN VDD VSS sg13g2_buf_8
XDWLEN WLEN_ROW WLEN VDD VSS sg13g2_buf_4
XCPRE PRE_COL VSS cparasitic c=19.2f
XCSAE SAE_COL VSS cparasitic c=19.2f
XCWEN WEN_COL VSS cparasitic c=19.2f
XDEC A0 A1 A2 A3 WLEN_ROW WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS decoder
XRS15 WL15 WEN_COL VDDC15 VDD VSS rowsupply
XCOL15 BL15 BLB15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDCI VDDCI VDDCI VDDCI VDDCI VDDCI VDDCI VDDCI VDDCI VDDCI VDDCI VDDCI VDDCI VDDCI VDDCI VDDC15 VDD VSS bitcol
XRL0 WL0 VDDCI VSS row_load
XRL1 WL1 VDDCI VSS row_load
XRL2 WL2 VDDCI VSS row_load
XRL3 WL3 VDDCI VSS row_load
XRL4 WL4 VDDCI VSS row_load
XRL5 WL5 VDDCI VSS row_load
XRL6 WL6 VDDCI VSS row_load
XRL7 WL7 VDDCI VSS row_load
XRL8 WL8 VDDCI VSS row_load
XRL9 WL9 VDDCI VSS row_load
XRL10 WL10 VDDCI VSS row_load
XRL11 WL11 VDDCI VSS row_load
XRL12 WL12 VDDCI VSS row_load
XRL13 WL13 VDDCI VSS row_load
XRL14 WL14 VDDCI VSS row_load
XCWL15 WL15 VSS cparasitic c=16f
XCVC15 VDDC15 VSS cparasitic c=48f
XPRE15 BL15 BLB15 PRE_COL VDD precharge
XWD15 BL15 BLB15 D15 WEN_COL VDD VSS writedrv
XSA15 BL15 BLB15 SAE_COL Q15 VDD VSS senseamp
* Columns 0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14 as one of 15
XR15CG BLG BLBG WL15 VDDC15 VDD VSS rhbd10t m=15
XBLLG_0 BLG BLBG VSS bitline_load
XBLLG_1 BLG BLBG VSS bitline_load
XBLLG_2 BLG BLBG VSS bitline_load
XBLLG_3 BLG BLBG VSS bitline_load
XBLLG_4 BLG BLBG VSS bitline_load
XBLLG_5 BLG BLBG VSS bitline_load
XBLLG_6 BLG BLBG VSS bitline_load
XBLLG_7 BLG BLBG VSS bitline_load
XBLLG_8 BLG BLBG VSS bitline_load
XBLLG_9 BLG BLBG VSS bitline_load
XBLLG_10 BLG BLBG VSS bitline_load
XBLLG_11 BLG BLBG VSS bitline_load
XBLLG_12 BLG BLBG VSS bitline_load
XBLLG_13 BLG BLBG VSS bitline_load
XBLLG_14 BLG BLBG VSS bitline_load
XPREG BLG BLBG PRE_COL VDD precharge m=15
XWDG BLG BLBG DG WEN_COL VDD VSS writedrv m=15
XSAG BLG BLBG SAE_COL QG VDD VSS senseamp m=15
* Rows 0 to 14 are never selected: their supplies as one of 15, inputs low
XRSI VSS WEN_COL VDDCI VDD VSS rowsupply m=15
.ends access_macro

* CLOCKS AND RESET
VCLK400 CLK400_SRC 0 pulse(0 {vdd} 0 0.05n 0.05n 1.2n 2.5n 48)
VCLK50 CLK50_SRC 0 pulse(0 {vdd} 0 0.05n 0.05n 9.95n 20n 6)
VRST RST_SRC 0 pwl(0 0 5.0n 0 5.05n {vdd})

* INPUTS
VCE CE_SRC 0 pwl(0n 0 32n 0 32.05n {vdd} 112n {vdd} 112.05n 0 120n 0)
VWE WE_SRC 0 pwl(0n 0 32n 0 32.05n {vdd} 52n {vdd} 52.05n 0 72n 0 72.05n {vdd} 92n {vdd} 92.05n 0 120n 0)
VA0 A0_SRC 0 pwl(0n 0 32n 0 32.05n {vdd} 120n {vdd})
VA1 A1_SRC 0 pwl(0n 0 32n 0 32.05n {vdd} 120n {vdd})
VA2 A2_SRC 0 pwl(0n 0 32n 0 32.05n {vdd} 120n {vdd})
VA3 A3_SRC 0 pwl(0n 0 32n 0 32.05n {vdd} 120n {vdd})
VDG DG_SRC 0 pwl(0n 0 72n 0 72.05n {vdd} 120n {vdd})
VD15 D15_SRC 0 pwl(0n 0 72n 0 72.05n {vdd} 120n {vdd})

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
XIDG DG DG_SRC VDRV 0 sg13g2_buf_2 m=15
XID15 D15 D15_SRC VDRV 0 sg13g2_buf_2

* MACRO AND OUTPUT LOADS
XDUT CLK400 CLK50 RST_N CE WE A0 A1 A2 A3 DG D15 QG Q15 VDD VDDD 0 access_macro
XLQG QLG QG VDRV 0 sg13g2_inv_1 m=15
XCQG QG 0 cparasitic c=120f
XLQ15 QL15 Q15 VDRV 0 sg13g2_inv_1
XCQ15 Q15 0 cparasitic c=8f

* Row 15 stores 1 and every Q shows it; the rest of column 15 stores 0.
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
.ic v(xdut.xr15cg.i1)={vdd} v(xdut.xr15cg.i3)={vdd} v(xdut.xr15cg.i2)=0 v(xdut.xr15cg.i4)=0
.ic v(xdut.xsa15.latch)={vdd} v(xdut.xsa15.latch_b)=0 v(xdut.xsag.latch)={vdd} v(xdut.xsag.latch_b)=0

.option method=gear klu
.control
save v(VDD) v(CLK50) v(Q15) v(QG) v(xdut.wl15) v(xdut.sae_col) v(xdut.bl15) v(xdut.blb15) v(xdut.xcol15.xc15_i1) v(xdut.xcol15.xc15_i2) v(xdut.xcol15.xc15_i3) v(xdut.xcol15.xc15_i4)
tran 20p 120n 0 50p
let supply = v(VDD)[0]
meas tran clk_1 when v(CLK50)=0.5*supply rise=1 td=59n
meas tran q_1 when v(Q15)=0.5*supply fall=1 td=59n
meas tran qg_1 when v(QG)=0.5*supply fall=1 td=59n
meas tran sae_1 when v(xdut.sae_col)=0.5*supply rise=1 td=59n
meas tran bl_1 find v(xdut.bl15) when v(xdut.sae_col)=0.5*supply rise=1 td=59n
meas tran blb_1 find v(xdut.blb15) when v(xdut.sae_col)=0.5*supply rise=1 td=59n
meas tran clk_3 when v(CLK50)=0.5*supply rise=1 td=99n
meas tran q_3 when v(Q15)=0.5*supply rise=1 td=99n
meas tran qg_3 when v(QG)=0.5*supply rise=1 td=99n
meas tran sae_3 when v(xdut.sae_col)=0.5*supply rise=1 td=99n
meas tran bl_3 find v(xdut.bl15) when v(xdut.sae_col)=0.5*supply rise=1 td=99n
meas tran blb_3 find v(xdut.blb15) when v(xdut.sae_col)=0.5*supply rise=1 td=99n
meas tran wl_0 when v(xdut.wl15)=0.5*supply rise=1 td=39n
meas tran i1_0 when v(xdut.xcol15.xc15_i1)=0.1*supply fall=1 td=39n
meas tran i3_0 when v(xdut.xcol15.xc15_i3)=0.1*supply fall=1 td=39n
meas tran i2_0 when v(xdut.xcol15.xc15_i2)=0.9*supply rise=1 td=39n
meas tran i4_0 when v(xdut.xcol15.xc15_i4)=0.9*supply rise=1 td=39n
let flip_0 = max(max(i1_0, i3_0), max(i2_0, i4_0)) - wl_0
meas tran wl_2 when v(xdut.wl15)=0.5*supply rise=1 td=79n
meas tran i1_2 when v(xdut.xcol15.xc15_i1)=0.9*supply rise=1 td=79n
meas tran i3_2 when v(xdut.xcol15.xc15_i3)=0.9*supply rise=1 td=79n
meas tran i2_2 when v(xdut.xcol15.xc15_i2)=0.1*supply fall=1 td=79n
meas tran i4_2 when v(xdut.xcol15.xc15_i4)=0.1*supply fall=1 td=79n
let flip_2 = max(max(i1_2, i3_2), max(i2_2, i4_2)) - wl_2
let read_ns = max(q_1 - clk_1, q_3 - clk_3)*1e9
let group_read_ns = max(qg_1 - clk_1, qg_3 - clk_3)*1e9
let split_mv = min(abs(bl_1 - blb_1), abs(bl_3 - blb_3))*1e3
let write_ns = max(flip_0, flip_2)*1e9
print read_ns split_mv write_ns group_read_ns
.endc
.end

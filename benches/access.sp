read access, bitline split and write time on the critical cell, row 15 of column 15
* Written by benches/make_decks.py; edit that script, not this deck.

.include build/sequencer/sequencer.spice
.include cells/baolatch.spice

* The bench's drivers and loads have a supply of their own, so VDD feeds the macro alone.
* VDDD is the macro's sequencer supply, tied to the same level.
VDD VDD 0 {vdd}
VDDD VDDD 0 {vdd}
VDRV VDRV 0 {vdd}

* CLOCKS AND RESET
VCLK400 CLK400_SRC 0 pulse(0 {vdd} 0 0.05n 0.05n 1.2n 2.5n 72)
VCLK50 CLK50_SRC 0 pulse(0 {vdd} 0 0.05n 0.05n 9.95n 20n 9)
VRST RST_SRC 0 pwl(0 0 25.0n 0 25.05n {vdd})

* INPUTS
VCE CE_SRC 0 pwl(0n 0 52n 0 52.05n {vdd} 172n {vdd} 172.05n 0 180n 0)
VWE WE_SRC 0 pwl(0n 0 52n 0 52.05n {vdd} 72n {vdd} 72.05n 0 92n 0 92.05n {vdd} 112n {vdd} 112.05n 0 132n 0 132.05n {vdd} 152n {vdd} 152.05n 0 180n 0)
VA0 A0_SRC 0 pwl(0n 0 52n 0 52.05n {vdd} 180n {vdd})
VA1 A1_SRC 0 pwl(0n 0 52n 0 52.05n {vdd} 180n {vdd})
VA2 A2_SRC 0 pwl(0n 0 52n 0 52.05n {vdd} 180n {vdd})
VA3 A3_SRC 0 pwl(0n 0 52n 0 52.05n {vdd} 180n {vdd})
VD0 D0_SRC 0 pwl(0n 0 52n 0 52.05n {vdd} 92n {vdd} 92.05n 0 132n 0 132.05n {vdd} 180n {vdd})
VD1 D1_SRC 0 pwl(0n 0 52n 0 52.05n {vdd} 92n {vdd} 92.05n 0 132n 0 132.05n {vdd} 180n {vdd})
VD2 D2_SRC 0 pwl(0n 0 52n 0 52.05n {vdd} 92n {vdd} 92.05n 0 132n 0 132.05n {vdd} 180n {vdd})
VD3 D3_SRC 0 pwl(0n 0 52n 0 52.05n {vdd} 92n {vdd} 92.05n 0 132n 0 132.05n {vdd} 180n {vdd})
VD4 D4_SRC 0 pwl(0n 0 52n 0 52.05n {vdd} 92n {vdd} 92.05n 0 132n 0 132.05n {vdd} 180n {vdd})
VD5 D5_SRC 0 pwl(0n 0 52n 0 52.05n {vdd} 92n {vdd} 92.05n 0 132n 0 132.05n {vdd} 180n {vdd})
VD6 D6_SRC 0 pwl(0n 0 52n 0 52.05n {vdd} 92n {vdd} 92.05n 0 132n 0 132.05n {vdd} 180n {vdd})
VD7 D7_SRC 0 pwl(0n 0 52n 0 52.05n {vdd} 92n {vdd} 92.05n 0 132n 0 132.05n {vdd} 180n {vdd})
VD8 D8_SRC 0 pwl(0n 0 52n 0 52.05n {vdd} 92n {vdd} 92.05n 0 132n 0 132.05n {vdd} 180n {vdd})
VD9 D9_SRC 0 pwl(0n 0 52n 0 52.05n {vdd} 92n {vdd} 92.05n 0 132n 0 132.05n {vdd} 180n {vdd})
VD10 D10_SRC 0 pwl(0n 0 52n 0 52.05n {vdd} 92n {vdd} 92.05n 0 132n 0 132.05n {vdd} 180n {vdd})
VD11 D11_SRC 0 pwl(0n 0 52n 0 52.05n {vdd} 92n {vdd} 92.05n 0 132n 0 132.05n {vdd} 180n {vdd})
VD12 D12_SRC 0 pwl(0n 0 52n 0 52.05n {vdd} 92n {vdd} 92.05n 0 132n 0 132.05n {vdd} 180n {vdd})
VD13 D13_SRC 0 pwl(0n 0 52n 0 52.05n {vdd} 92n {vdd} 92.05n 0 132n 0 132.05n {vdd} 180n {vdd})
VD14 D14_SRC 0 pwl(0n 0 52n 0 52.05n {vdd} 92n {vdd} 92.05n 0 132n 0 132.05n {vdd} 180n {vdd})
VD15 D15_SRC 0 pwl(0n 0 52n 0 52.05n {vdd} 92n {vdd} 92.05n 0 132n 0 132.05n {vdd} 180n {vdd})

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
XID0 D0 D0_SRC VDRV 0 sg13g2_buf_2
XID1 D1 D1_SRC VDRV 0 sg13g2_buf_2
XID2 D2 D2_SRC VDRV 0 sg13g2_buf_2
XID3 D3 D3_SRC VDRV 0 sg13g2_buf_2
XID4 D4 D4_SRC VDRV 0 sg13g2_buf_2
XID5 D5 D5_SRC VDRV 0 sg13g2_buf_2
XID6 D6 D6_SRC VDRV 0 sg13g2_buf_2
XID7 D7 D7_SRC VDRV 0 sg13g2_buf_2
XID8 D8 D8_SRC VDRV 0 sg13g2_buf_2
XID9 D9 D9_SRC VDRV 0 sg13g2_buf_2
XID10 D10 D10_SRC VDRV 0 sg13g2_buf_2
XID11 D11 D11_SRC VDRV 0 sg13g2_buf_2
XID12 D12 D12_SRC VDRV 0 sg13g2_buf_2
XID13 D13 D13_SRC VDRV 0 sg13g2_buf_2
XID14 D14 D14_SRC VDRV 0 sg13g2_buf_2
XID15 D15 D15_SRC VDRV 0 sg13g2_buf_2

* MACRO AND OUTPUT LOADS
XDUT CLK400 CLK50 RST_N CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VDDD 0 baolatch
XLQ0 QL0 Q0 VDRV 0 sg13g2_inv_1
XCQ0 Q0 0 cparasitic c=8f
XLQ1 QL1 Q1 VDRV 0 sg13g2_inv_1
XCQ1 Q1 0 cparasitic c=8f
XLQ2 QL2 Q2 VDRV 0 sg13g2_inv_1
XCQ2 Q2 0 cparasitic c=8f
XLQ3 QL3 Q3 VDRV 0 sg13g2_inv_1
XCQ3 Q3 0 cparasitic c=8f
XLQ4 QL4 Q4 VDRV 0 sg13g2_inv_1
XCQ4 Q4 0 cparasitic c=8f
XLQ5 QL5 Q5 VDRV 0 sg13g2_inv_1
XCQ5 Q5 0 cparasitic c=8f
XLQ6 QL6 Q6 VDRV 0 sg13g2_inv_1
XCQ6 Q6 0 cparasitic c=8f
XLQ7 QL7 Q7 VDRV 0 sg13g2_inv_1
XCQ7 Q7 0 cparasitic c=8f
XLQ8 QL8 Q8 VDRV 0 sg13g2_inv_1
XCQ8 Q8 0 cparasitic c=8f
XLQ9 QL9 Q9 VDRV 0 sg13g2_inv_1
XCQ9 Q9 0 cparasitic c=8f
XLQ10 QL10 Q10 VDRV 0 sg13g2_inv_1
XCQ10 Q10 0 cparasitic c=8f
XLQ11 QL11 Q11 VDRV 0 sg13g2_inv_1
XCQ11 Q11 0 cparasitic c=8f
XLQ12 QL12 Q12 VDRV 0 sg13g2_inv_1
XCQ12 Q12 0 cparasitic c=8f
XLQ13 QL13 Q13 VDRV 0 sg13g2_inv_1
XCQ13 Q13 0 cparasitic c=8f
XLQ14 QL14 Q14 VDRV 0 sg13g2_inv_1
XCQ14 Q14 0 cparasitic c=8f
XLQ15 QL15 Q15 VDRV 0 sg13g2_inv_1
XCQ15 Q15 0 cparasitic c=8f

.option method=gear klu
.control
save v(VDD) v(CLK50) v(Q15) v(xdut.wl15) v(xdut.sae_col) v(xdut.bl15) v(xdut.blb15) v(xdut.xcol15.xc15_i1) v(xdut.xcol15.xc15_i2) v(xdut.xcol15.xc15_i3) v(xdut.xcol15.xc15_i4)
tran 20p 180n 0 50p
let supply = v(VDD)[0]
meas tran clk_3 when v(CLK50)=0.5*supply rise=1 td=119n
meas tran q_3 when v(Q15)=0.5*supply fall=1 td=119n
meas tran sae_3 when v(xdut.sae_col)=0.5*supply rise=1 td=119n
meas tran bl_3 find v(xdut.bl15) when v(xdut.sae_col)=0.5*supply rise=1 td=119n
meas tran blb_3 find v(xdut.blb15) when v(xdut.sae_col)=0.5*supply rise=1 td=119n
meas tran clk_5 when v(CLK50)=0.5*supply rise=1 td=159n
meas tran q_5 when v(Q15)=0.5*supply rise=1 td=159n
meas tran sae_5 when v(xdut.sae_col)=0.5*supply rise=1 td=159n
meas tran bl_5 find v(xdut.bl15) when v(xdut.sae_col)=0.5*supply rise=1 td=159n
meas tran blb_5 find v(xdut.blb15) when v(xdut.sae_col)=0.5*supply rise=1 td=159n
meas tran wl_2 when v(xdut.wl15)=0.5*supply rise=1 td=99n
meas tran i1_2 when v(xdut.xcol15.xc15_i1)=0.1*supply fall=1 td=99n
meas tran i3_2 when v(xdut.xcol15.xc15_i3)=0.1*supply fall=1 td=99n
meas tran i2_2 when v(xdut.xcol15.xc15_i2)=0.9*supply rise=1 td=99n
meas tran i4_2 when v(xdut.xcol15.xc15_i4)=0.9*supply rise=1 td=99n
let flip_2 = max(max(i1_2, i3_2), max(i2_2, i4_2)) - wl_2
meas tran wl_4 when v(xdut.wl15)=0.5*supply rise=1 td=139n
meas tran i1_4 when v(xdut.xcol15.xc15_i1)=0.9*supply rise=1 td=139n
meas tran i3_4 when v(xdut.xcol15.xc15_i3)=0.9*supply rise=1 td=139n
meas tran i2_4 when v(xdut.xcol15.xc15_i2)=0.1*supply fall=1 td=139n
meas tran i4_4 when v(xdut.xcol15.xc15_i4)=0.1*supply fall=1 td=139n
let flip_4 = max(max(i1_4, i3_4), max(i2_4, i4_4)) - wl_4
let read_ns = max(q_3 - clk_3, q_5 - clk_5)*1e9
let split_mv = min(abs(bl_3 - blb_3), abs(bl_5 - blb_5))*1e3
let write_ns = max(flip_2, flip_4)*1e9
print read_ns split_mv write_ns
.endc
.end

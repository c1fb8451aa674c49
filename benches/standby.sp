standby leakage per bit, clocks stopped after reset and one idle cycle
* Written by benches/make_decks.py; edit that script, not this deck.

.include build/sequencer/sequencer.spice
.include cells/baolatch.spice

* The bench's drivers and loads have a supply of their own, so VDD feeds the macro alone.
* VDDD is the macro's sequencer supply, tied to the same level.
VDD VDD 0 {vdd}
VDDD VDDD 0 {vdd}
VDRV VDRV 0 {vdd}

* CLOCKS AND RESET
VCLK400 CLK400_SRC 0 pulse(0 {vdd} 0 0.05n 0.05n 1.2n 2.5n 20)
VCLK50 CLK50_SRC 0 pulse(0 {vdd} 0 0.05n 0.05n 9.95n 20n 2)
VRST RST_SRC 0 pwl(0 0 25.0n 0 25.05n {vdd})

* INPUTS
VCE CE_SRC 0 pwl(0n 0 80n 0)
VWE WE_SRC 0 pwl(0n 0 80n 0)
VA0 A0_SRC 0 pwl(0n 0 80n 0)
VA1 A1_SRC 0 pwl(0n 0 80n 0)
VA2 A2_SRC 0 pwl(0n 0 80n 0)
VA3 A3_SRC 0 pwl(0n 0 80n 0)
VD0 D0_SRC 0 pwl(0n 0 80n 0)
VD1 D1_SRC 0 pwl(0n 0 80n 0)
VD2 D2_SRC 0 pwl(0n 0 80n 0)
VD3 D3_SRC 0 pwl(0n 0 80n 0)
VD4 D4_SRC 0 pwl(0n 0 80n 0)
VD5 D5_SRC 0 pwl(0n 0 80n 0)
VD6 D6_SRC 0 pwl(0n 0 80n 0)
VD7 D7_SRC 0 pwl(0n 0 80n 0)
VD8 D8_SRC 0 pwl(0n 0 80n 0)
VD9 D9_SRC 0 pwl(0n 0 80n 0)
VD10 D10_SRC 0 pwl(0n 0 80n 0)
VD11 D11_SRC 0 pwl(0n 0 80n 0)
VD12 D12_SRC 0 pwl(0n 0 80n 0)
VD13 D13_SRC 0 pwl(0n 0 80n 0)
VD14 D14_SRC 0 pwl(0n 0 80n 0)
VD15 D15_SRC 0 pwl(0n 0 80n 0)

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

* LONE CELLS, ONE IN EACH STATE
XWLOFF WL_OFF LOW VDRV 0 sg13g2_buf_1
VLOW LOW 0 0
VCELL0 VCELL0 0 {vdd}
XCELL0 BL0 BLB0 WL_OFF VCELL0 VCELL0 0 rhbd10t
XPRE0 BL0 BLB0 LOW VCELL0 precharge
VCELL1 VCELL1 0 {vdd}
XCELL1 BL1 BLB1 WL_OFF VCELL1 VCELL1 0 rhbd10t
XPRE1 BL1 BLB1 LOW VCELL1 precharge
.ic v(xcell1.i1)={vdd} v(xcell1.i2)=0 v(xcell1.i3)={vdd} v(xcell1.i4)=0
.ic v(xcell0.i1)=0 v(xcell0.i2)={vdd} v(xcell0.i3)=0 v(xcell0.i4)={vdd}

.option method=gear
.control
save v(VDD) i(VDD) i(VCELL0) i(VCELL1) v(xcell0.i1) v(xcell1.i1)
tran 100p 150n 0 1n
let supply = v(VDD)[0]
meas tran macro_current avg i(VDD) from=120n to=150n
meas tran cell0_current avg i(VCELL0) from=120n to=150n
meas tran cell1_current avg i(VCELL1) from=120n to=150n
meas tran cell0_i1 find v(xcell0.i1) at=150n
meas tran cell1_i1 find v(xcell1.i1) at=150n
* A lone cell that lost its state would give the wrong leakage.
let cells_held = (cell0_i1 lt 0.1*supply) and (cell1_i1 gt 0.9*supply)
let cell_na = -(cell0_current + cell1_current)/2*1e9
* The macro holds 31 real cells; the rest of its current is periphery and array loads.
let periphery_na = -macro_current*1e9 - 31*cell_na
let leak_na_per_bit = (periphery_na + 256*cell_na)/256
if cells_held = 0
  let leak_na_per_bit = 1e6
end
print cell_na periphery_na leak_na_per_bit
.endc
.end

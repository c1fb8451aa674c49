row decoder selection, every address in turn, each wordline on its row load
* Written by benches/make_decks.py; edit that script, not this deck.

.include cells/baolatch.spice

VDD VDD 0 {vdd}
VDRV VDRV 0 {vdd}

* INPUTS
* Each address is set 1 ns before its WLEN pulse, which lasts 2.5 ns as phase 0 of a read does.
VA0 A0_SRC 0 pwl(0n 0 5n 0 5.05n {vdd} 10n {vdd} 10.05n 0 15n 0 15.05n {vdd} 20n {vdd} 20.05n 0 25n 0 25.05n {vdd} 30n {vdd} 30.05n 0 35n 0 35.05n {vdd} 40n {vdd} 40.05n 0 45n 0 45.05n {vdd} 50n {vdd} 50.05n 0 55n 0 55.05n {vdd} 60n {vdd} 60.05n 0 65n 0 65.05n {vdd} 70n {vdd} 70.05n 0 75n 0 75.05n {vdd} 81n {vdd})
VA1 A1_SRC 0 pwl(0n 0 10n 0 10.05n {vdd} 20n {vdd} 20.05n 0 30n 0 30.05n {vdd} 40n {vdd} 40.05n 0 50n 0 50.05n {vdd} 60n {vdd} 60.05n 0 70n 0 70.05n {vdd} 81n {vdd})
VA2 A2_SRC 0 pwl(0n 0 20n 0 20.05n {vdd} 40n {vdd} 40.05n 0 60n 0 60.05n {vdd} 81n {vdd})
VA3 A3_SRC 0 pwl(0n 0 40n 0 40.05n {vdd} 81n {vdd})
VWLEN WLEN_SRC 0 pwl(0n 0 1n 0 1.05n {vdd} 3.5n {vdd} 3.55n 0 6n 0 6.05n {vdd} 8.5n {vdd} 8.55n 0 11n 0 11.05n {vdd} 13.5n {vdd} 13.55n 0 16n 0 16.05n {vdd} 18.5n {vdd} 18.55n 0 21n 0 21.05n {vdd} 23.5n {vdd} 23.55n 0 26n 0 26.05n {vdd} 28.5n {vdd} 28.55n 0 31n 0 31.05n {vdd} 33.5n {vdd} 33.55n 0 36n 0 36.05n {vdd} 38.5n {vdd} 38.55n 0 41n 0 41.05n {vdd} 43.5n {vdd} 43.55n 0 46n 0 46.05n {vdd} 48.5n {vdd} 48.55n 0 51n 0 51.05n {vdd} 53.5n {vdd} 53.55n 0 56n 0 56.05n {vdd} 58.5n {vdd} 58.55n 0 61n 0 61.05n {vdd} 63.5n {vdd} 63.55n 0 66n 0 66.05n {vdd} 68.5n {vdd} 68.55n 0 71n 0 71.05n {vdd} 73.5n {vdd} 73.55n 0 76n 0 76.05n {vdd} 78.5n {vdd} 78.55n 0 81n 0)
XIA0 A0 A0_SRC VDRV 0 sg13g2_buf_2
XIA1 A1 A1_SRC VDRV 0 sg13g2_buf_2
XIA2 A2 A2_SRC VDRV 0 sg13g2_buf_2
XIA3 A3 A3_SRC VDRV 0 sg13g2_buf_2
XIWLEN WLEN WLEN_SRC VDRV 0 sg13g2_buf_2
XDWLEN WLEN_ROW WLEN VDRV 0 sg13g2_buf_4

* DECODER AND ROW LOADS
* No replica here, so STOP stays low and the wordlines last as long as WLEN.
XDEC A0 A1 A2 A3 WLEN_ROW 0 0 RWL WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD 0 decoder
XRL0 WL0 VDD 0 row_load
XRL1 WL1 VDD 0 row_load
XRL2 WL2 VDD 0 row_load
XRL3 WL3 VDD 0 row_load
XRL4 WL4 VDD 0 row_load
XRL5 WL5 VDD 0 row_load
XRL6 WL6 VDD 0 row_load
XRL7 WL7 VDD 0 row_load
XRL8 WL8 VDD 0 row_load
XRL9 WL9 VDD 0 row_load
XRL10 WL10 VDD 0 row_load
XRL11 WL11 VDD 0 row_load
XRL12 WL12 VDD 0 row_load
XRL13 WL13 VDD 0 row_load
XRL14 WL14 VDD 0 row_load
XRL15 WL15 VDD 0 row_load

.option method=gear
.control
save v(VDD) v(WL0) v(WL1) v(WL2) v(WL3) v(WL4) v(WL5) v(WL6) v(WL7) v(WL8) v(WL9) v(WL10) v(WL11) v(WL12) v(WL13) v(WL14) v(WL15)
tran 10p 81n 0 50p
let supply = v(VDD)[0]
let wrong = 0
* A wordline is wrong when it misses 90% of VDD on its own address or passes 10% on another.
meas tran top_0_0 max v(WL0) from=0.5n to=5n
let wrong = wrong + (top_0_0 lt 0.9*supply)
meas tran top_0_1 max v(WL1) from=0.5n to=5n
let wrong = wrong + (top_0_1 gt 0.1*supply)
meas tran top_0_2 max v(WL2) from=0.5n to=5n
let wrong = wrong + (top_0_2 gt 0.1*supply)
meas tran top_0_3 max v(WL3) from=0.5n to=5n
let wrong = wrong + (top_0_3 gt 0.1*supply)
meas tran top_0_4 max v(WL4) from=0.5n to=5n
let wrong = wrong + (top_0_4 gt 0.1*supply)
meas tran top_0_5 max v(WL5) from=0.5n to=5n
let wrong = wrong + (top_0_5 gt 0.1*supply)
meas tran top_0_6 max v(WL6) from=0.5n to=5n
let wrong = wrong + (top_0_6 gt 0.1*supply)
meas tran top_0_7 max v(WL7) from=0.5n to=5n
let wrong = wrong + (top_0_7 gt 0.1*supply)
meas tran top_0_8 max v(WL8) from=0.5n to=5n
let wrong = wrong + (top_0_8 gt 0.1*supply)
meas tran top_0_9 max v(WL9) from=0.5n to=5n
let wrong = wrong + (top_0_9 gt 0.1*supply)
meas tran top_0_10 max v(WL10) from=0.5n to=5n
let wrong = wrong + (top_0_10 gt 0.1*supply)
meas tran top_0_11 max v(WL11) from=0.5n to=5n
let wrong = wrong + (top_0_11 gt 0.1*supply)
meas tran top_0_12 max v(WL12) from=0.5n to=5n
let wrong = wrong + (top_0_12 gt 0.1*supply)
meas tran top_0_13 max v(WL13) from=0.5n to=5n
let wrong = wrong + (top_0_13 gt 0.1*supply)
meas tran top_0_14 max v(WL14) from=0.5n to=5n
let wrong = wrong + (top_0_14 gt 0.1*supply)
meas tran top_0_15 max v(WL15) from=0.5n to=5n
let wrong = wrong + (top_0_15 gt 0.1*supply)
meas tran top_1_0 max v(WL0) from=5.5n to=10n
let wrong = wrong + (top_1_0 gt 0.1*supply)
meas tran top_1_1 max v(WL1) from=5.5n to=10n
let wrong = wrong + (top_1_1 lt 0.9*supply)
meas tran top_1_2 max v(WL2) from=5.5n to=10n
let wrong = wrong + (top_1_2 gt 0.1*supply)
meas tran top_1_3 max v(WL3) from=5.5n to=10n
let wrong = wrong + (top_1_3 gt 0.1*supply)
meas tran top_1_4 max v(WL4) from=5.5n to=10n
let wrong = wrong + (top_1_4 gt 0.1*supply)
meas tran top_1_5 max v(WL5) from=5.5n to=10n
let wrong = wrong + (top_1_5 gt 0.1*supply)
meas tran top_1_6 max v(WL6) from=5.5n to=10n
let wrong = wrong + (top_1_6 gt 0.1*supply)
meas tran top_1_7 max v(WL7) from=5.5n to=10n
let wrong = wrong + (top_1_7 gt 0.1*supply)
meas tran top_1_8 max v(WL8) from=5.5n to=10n
let wrong = wrong + (top_1_8 gt 0.1*supply)
meas tran top_1_9 max v(WL9) from=5.5n to=10n
let wrong = wrong + (top_1_9 gt 0.1*supply)
meas tran top_1_10 max v(WL10) from=5.5n to=10n
let wrong = wrong + (top_1_10 gt 0.1*supply)
meas tran top_1_11 max v(WL11) from=5.5n to=10n
let wrong = wrong + (top_1_11 gt 0.1*supply)
meas tran top_1_12 max v(WL12) from=5.5n to=10n
let wrong = wrong + (top_1_12 gt 0.1*supply)
meas tran top_1_13 max v(WL13) from=5.5n to=10n
let wrong = wrong + (top_1_13 gt 0.1*supply)
meas tran top_1_14 max v(WL14) from=5.5n to=10n
let wrong = wrong + (top_1_14 gt 0.1*supply)
meas tran top_1_15 max v(WL15) from=5.5n to=10n
let wrong = wrong + (top_1_15 gt 0.1*supply)
meas tran top_2_0 max v(WL0) from=10.5n to=15n
let wrong = wrong + (top_2_0 gt 0.1*supply)
meas tran top_2_1 max v(WL1) from=10.5n to=15n
let wrong = wrong + (top_2_1 gt 0.1*supply)
meas tran top_2_2 max v(WL2) from=10.5n to=15n
let wrong = wrong + (top_2_2 lt 0.9*supply)
meas tran top_2_3 max v(WL3) from=10.5n to=15n
let wrong = wrong + (top_2_3 gt 0.1*supply)
meas tran top_2_4 max v(WL4) from=10.5n to=15n
let wrong = wrong + (top_2_4 gt 0.1*supply)
meas tran top_2_5 max v(WL5) from=10.5n to=15n
let wrong = wrong + (top_2_5 gt 0.1*supply)
meas tran top_2_6 max v(WL6) from=10.5n to=15n
let wrong = wrong + (top_2_6 gt 0.1*supply)
meas tran top_2_7 max v(WL7) from=10.5n to=15n
let wrong = wrong + (top_2_7 gt 0.1*supply)
meas tran top_2_8 max v(WL8) from=10.5n to=15n
let wrong = wrong + (top_2_8 gt 0.1*supply)
meas tran top_2_9 max v(WL9) from=10.5n to=15n
let wrong = wrong + (top_2_9 gt 0.1*supply)
meas tran top_2_10 max v(WL10) from=10.5n to=15n
let wrong = wrong + (top_2_10 gt 0.1*supply)
meas tran top_2_11 max v(WL11) from=10.5n to=15n
let wrong = wrong + (top_2_11 gt 0.1*supply)
meas tran top_2_12 max v(WL12) from=10.5n to=15n
let wrong = wrong + (top_2_12 gt 0.1*supply)
meas tran top_2_13 max v(WL13) from=10.5n to=15n
let wrong = wrong + (top_2_13 gt 0.1*supply)
meas tran top_2_14 max v(WL14) from=10.5n to=15n
let wrong = wrong + (top_2_14 gt 0.1*supply)
meas tran top_2_15 max v(WL15) from=10.5n to=15n
let wrong = wrong + (top_2_15 gt 0.1*supply)
meas tran top_3_0 max v(WL0) from=15.5n to=20n
let wrong = wrong + (top_3_0 gt 0.1*supply)
meas tran top_3_1 max v(WL1) from=15.5n to=20n
let wrong = wrong + (top_3_1 gt 0.1*supply)
meas tran top_3_2 max v(WL2) from=15.5n to=20n
let wrong = wrong + (top_3_2 gt 0.1*supply)
meas tran top_3_3 max v(WL3) from=15.5n to=20n
let wrong = wrong + (top_3_3 lt 0.9*supply)
meas tran top_3_4 max v(WL4) from=15.5n to=20n
let wrong = wrong + (top_3_4 gt 0.1*supply)
meas tran top_3_5 max v(WL5) from=15.5n to=20n
let wrong = wrong + (top_3_5 gt 0.1*supply)
meas tran top_3_6 max v(WL6) from=15.5n to=20n
let wrong = wrong + (top_3_6 gt 0.1*supply)
meas tran top_3_7 max v(WL7) from=15.5n to=20n
let wrong = wrong + (top_3_7 gt 0.1*supply)
meas tran top_3_8 max v(WL8) from=15.5n to=20n
let wrong = wrong + (top_3_8 gt 0.1*supply)
meas tran top_3_9 max v(WL9) from=15.5n to=20n
let wrong = wrong + (top_3_9 gt 0.1*supply)
meas tran top_3_10 max v(WL10) from=15.5n to=20n
let wrong = wrong + (top_3_10 gt 0.1*supply)
meas tran top_3_11 max v(WL11) from=15.5n to=20n
let wrong = wrong + (top_3_11 gt 0.1*supply)
meas tran top_3_12 max v(WL12) from=15.5n to=20n
let wrong = wrong + (top_3_12 gt 0.1*supply)
meas tran top_3_13 max v(WL13) from=15.5n to=20n
let wrong = wrong + (top_3_13 gt 0.1*supply)
meas tran top_3_14 max v(WL14) from=15.5n to=20n
let wrong = wrong + (top_3_14 gt 0.1*supply)
meas tran top_3_15 max v(WL15) from=15.5n to=20n
let wrong = wrong + (top_3_15 gt 0.1*supply)
meas tran top_4_0 max v(WL0) from=20.5n to=25n
let wrong = wrong + (top_4_0 gt 0.1*supply)
meas tran top_4_1 max v(WL1) from=20.5n to=25n
let wrong = wrong + (top_4_1 gt 0.1*supply)
meas tran top_4_2 max v(WL2) from=20.5n to=25n
let wrong = wrong + (top_4_2 gt 0.1*supply)
meas tran top_4_3 max v(WL3) from=20.5n to=25n
let wrong = wrong + (top_4_3 gt 0.1*supply)
meas tran top_4_4 max v(WL4) from=20.5n to=25n
let wrong = wrong + (top_4_4 lt 0.9*supply)
meas tran top_4_5 max v(WL5) from=20.5n to=25n
let wrong = wrong + (top_4_5 gt 0.1*supply)
meas tran top_4_6 max v(WL6) from=20.5n to=25n
let wrong = wrong + (top_4_6 gt 0.1*supply)
meas tran top_4_7 max v(WL7) from=20.5n to=25n
let wrong = wrong + (top_4_7 gt 0.1*supply)
meas tran top_4_8 max v(WL8) from=20.5n to=25n
let wrong = wrong + (top_4_8 gt 0.1*supply)
meas tran top_4_9 max v(WL9) from=20.5n to=25n
let wrong = wrong + (top_4_9 gt 0.1*supply)
meas tran top_4_10 max v(WL10) from=20.5n to=25n
let wrong = wrong + (top_4_10 gt 0.1*supply)
meas tran top_4_11 max v(WL11) from=20.5n to=25n
let wrong = wrong + (top_4_11 gt 0.1*supply)
meas tran top_4_12 max v(WL12) from=20.5n to=25n
let wrong = wrong + (top_4_12 gt 0.1*supply)
meas tran top_4_13 max v(WL13) from=20.5n to=25n
let wrong = wrong + (top_4_13 gt 0.1*supply)
meas tran top_4_14 max v(WL14) from=20.5n to=25n
let wrong = wrong + (top_4_14 gt 0.1*supply)
meas tran top_4_15 max v(WL15) from=20.5n to=25n
let wrong = wrong + (top_4_15 gt 0.1*supply)
meas tran top_5_0 max v(WL0) from=25.5n to=30n
let wrong = wrong + (top_5_0 gt 0.1*supply)
meas tran top_5_1 max v(WL1) from=25.5n to=30n
let wrong = wrong + (top_5_1 gt 0.1*supply)
meas tran top_5_2 max v(WL2) from=25.5n to=30n
let wrong = wrong + (top_5_2 gt 0.1*supply)
meas tran top_5_3 max v(WL3) from=25.5n to=30n
let wrong = wrong + (top_5_3 gt 0.1*supply)
meas tran top_5_4 max v(WL4) from=25.5n to=30n
let wrong = wrong + (top_5_4 gt 0.1*supply)
meas tran top_5_5 max v(WL5) from=25.5n to=30n
let wrong = wrong + (top_5_5 lt 0.9*supply)
meas tran top_5_6 max v(WL6) from=25.5n to=30n
let wrong = wrong + (top_5_6 gt 0.1*supply)
meas tran top_5_7 max v(WL7) from=25.5n to=30n
let wrong = wrong + (top_5_7 gt 0.1*supply)
meas tran top_5_8 max v(WL8) from=25.5n to=30n
let wrong = wrong + (top_5_8 gt 0.1*supply)
meas tran top_5_9 max v(WL9) from=25.5n to=30n
let wrong = wrong + (top_5_9 gt 0.1*supply)
meas tran top_5_10 max v(WL10) from=25.5n to=30n
let wrong = wrong + (top_5_10 gt 0.1*supply)
meas tran top_5_11 max v(WL11) from=25.5n to=30n
let wrong = wrong + (top_5_11 gt 0.1*supply)
meas tran top_5_12 max v(WL12) from=25.5n to=30n
let wrong = wrong + (top_5_12 gt 0.1*supply)
meas tran top_5_13 max v(WL13) from=25.5n to=30n
let wrong = wrong + (top_5_13 gt 0.1*supply)
meas tran top_5_14 max v(WL14) from=25.5n to=30n
let wrong = wrong + (top_5_14 gt 0.1*supply)
meas tran top_5_15 max v(WL15) from=25.5n to=30n
let wrong = wrong + (top_5_15 gt 0.1*supply)
meas tran top_6_0 max v(WL0) from=30.5n to=35n
let wrong = wrong + (top_6_0 gt 0.1*supply)
meas tran top_6_1 max v(WL1) from=30.5n to=35n
let wrong = wrong + (top_6_1 gt 0.1*supply)
meas tran top_6_2 max v(WL2) from=30.5n to=35n
let wrong = wrong + (top_6_2 gt 0.1*supply)
meas tran top_6_3 max v(WL3) from=30.5n to=35n
let wrong = wrong + (top_6_3 gt 0.1*supply)
meas tran top_6_4 max v(WL4) from=30.5n to=35n
let wrong = wrong + (top_6_4 gt 0.1*supply)
meas tran top_6_5 max v(WL5) from=30.5n to=35n
let wrong = wrong + (top_6_5 gt 0.1*supply)
meas tran top_6_6 max v(WL6) from=30.5n to=35n
let wrong = wrong + (top_6_6 lt 0.9*supply)
meas tran top_6_7 max v(WL7) from=30.5n to=35n
let wrong = wrong + (top_6_7 gt 0.1*supply)
meas tran top_6_8 max v(WL8) from=30.5n to=35n
let wrong = wrong + (top_6_8 gt 0.1*supply)
meas tran top_6_9 max v(WL9) from=30.5n to=35n
let wrong = wrong + (top_6_9 gt 0.1*supply)
meas tran top_6_10 max v(WL10) from=30.5n to=35n
let wrong = wrong + (top_6_10 gt 0.1*supply)
meas tran top_6_11 max v(WL11) from=30.5n to=35n
let wrong = wrong + (top_6_11 gt 0.1*supply)
meas tran top_6_12 max v(WL12) from=30.5n to=35n
let wrong = wrong + (top_6_12 gt 0.1*supply)
meas tran top_6_13 max v(WL13) from=30.5n to=35n
let wrong = wrong + (top_6_13 gt 0.1*supply)
meas tran top_6_14 max v(WL14) from=30.5n to=35n
let wrong = wrong + (top_6_14 gt 0.1*supply)
meas tran top_6_15 max v(WL15) from=30.5n to=35n
let wrong = wrong + (top_6_15 gt 0.1*supply)
meas tran top_7_0 max v(WL0) from=35.5n to=40n
let wrong = wrong + (top_7_0 gt 0.1*supply)
meas tran top_7_1 max v(WL1) from=35.5n to=40n
let wrong = wrong + (top_7_1 gt 0.1*supply)
meas tran top_7_2 max v(WL2) from=35.5n to=40n
let wrong = wrong + (top_7_2 gt 0.1*supply)
meas tran top_7_3 max v(WL3) from=35.5n to=40n
let wrong = wrong + (top_7_3 gt 0.1*supply)
meas tran top_7_4 max v(WL4) from=35.5n to=40n
let wrong = wrong + (top_7_4 gt 0.1*supply)
meas tran top_7_5 max v(WL5) from=35.5n to=40n
let wrong = wrong + (top_7_5 gt 0.1*supply)
meas tran top_7_6 max v(WL6) from=35.5n to=40n
let wrong = wrong + (top_7_6 gt 0.1*supply)
meas tran top_7_7 max v(WL7) from=35.5n to=40n
let wrong = wrong + (top_7_7 lt 0.9*supply)
meas tran top_7_8 max v(WL8) from=35.5n to=40n
let wrong = wrong + (top_7_8 gt 0.1*supply)
meas tran top_7_9 max v(WL9) from=35.5n to=40n
let wrong = wrong + (top_7_9 gt 0.1*supply)
meas tran top_7_10 max v(WL10) from=35.5n to=40n
let wrong = wrong + (top_7_10 gt 0.1*supply)
meas tran top_7_11 max v(WL11) from=35.5n to=40n
let wrong = wrong + (top_7_11 gt 0.1*supply)
meas tran top_7_12 max v(WL12) from=35.5n to=40n
let wrong = wrong + (top_7_12 gt 0.1*supply)
meas tran top_7_13 max v(WL13) from=35.5n to=40n
let wrong = wrong + (top_7_13 gt 0.1*supply)
meas tran top_7_14 max v(WL14) from=35.5n to=40n
let wrong = wrong + (top_7_14 gt 0.1*supply)
meas tran top_7_15 max v(WL15) from=35.5n to=40n
let wrong = wrong + (top_7_15 gt 0.1*supply)
meas tran top_8_0 max v(WL0) from=40.5n to=45n
let wrong = wrong + (top_8_0 gt 0.1*supply)
meas tran top_8_1 max v(WL1) from=40.5n to=45n
let wrong = wrong + (top_8_1 gt 0.1*supply)
meas tran top_8_2 max v(WL2) from=40.5n to=45n
let wrong = wrong + (top_8_2 gt 0.1*supply)
meas tran top_8_3 max v(WL3) from=40.5n to=45n
let wrong = wrong + (top_8_3 gt 0.1*supply)
meas tran top_8_4 max v(WL4) from=40.5n to=45n
let wrong = wrong + (top_8_4 gt 0.1*supply)
meas tran top_8_5 max v(WL5) from=40.5n to=45n
let wrong = wrong + (top_8_5 gt 0.1*supply)
meas tran top_8_6 max v(WL6) from=40.5n to=45n
let wrong = wrong + (top_8_6 gt 0.1*supply)
meas tran top_8_7 max v(WL7) from=40.5n to=45n
let wrong = wrong + (top_8_7 gt 0.1*supply)
meas tran top_8_8 max v(WL8) from=40.5n to=45n
let wrong = wrong + (top_8_8 lt 0.9*supply)
meas tran top_8_9 max v(WL9) from=40.5n to=45n
let wrong = wrong + (top_8_9 gt 0.1*supply)
meas tran top_8_10 max v(WL10) from=40.5n to=45n
let wrong = wrong + (top_8_10 gt 0.1*supply)
meas tran top_8_11 max v(WL11) from=40.5n to=45n
let wrong = wrong + (top_8_11 gt 0.1*supply)
meas tran top_8_12 max v(WL12) from=40.5n to=45n
let wrong = wrong + (top_8_12 gt 0.1*supply)
meas tran top_8_13 max v(WL13) from=40.5n to=45n
let wrong = wrong + (top_8_13 gt 0.1*supply)
meas tran top_8_14 max v(WL14) from=40.5n to=45n
let wrong = wrong + (top_8_14 gt 0.1*supply)
meas tran top_8_15 max v(WL15) from=40.5n to=45n
let wrong = wrong + (top_8_15 gt 0.1*supply)
meas tran top_9_0 max v(WL0) from=45.5n to=50n
let wrong = wrong + (top_9_0 gt 0.1*supply)
meas tran top_9_1 max v(WL1) from=45.5n to=50n
let wrong = wrong + (top_9_1 gt 0.1*supply)
meas tran top_9_2 max v(WL2) from=45.5n to=50n
let wrong = wrong + (top_9_2 gt 0.1*supply)
meas tran top_9_3 max v(WL3) from=45.5n to=50n
let wrong = wrong + (top_9_3 gt 0.1*supply)
meas tran top_9_4 max v(WL4) from=45.5n to=50n
let wrong = wrong + (top_9_4 gt 0.1*supply)
meas tran top_9_5 max v(WL5) from=45.5n to=50n
let wrong = wrong + (top_9_5 gt 0.1*supply)
meas tran top_9_6 max v(WL6) from=45.5n to=50n
let wrong = wrong + (top_9_6 gt 0.1*supply)
meas tran top_9_7 max v(WL7) from=45.5n to=50n
let wrong = wrong + (top_9_7 gt 0.1*supply)
meas tran top_9_8 max v(WL8) from=45.5n to=50n
let wrong = wrong + (top_9_8 gt 0.1*supply)
meas tran top_9_9 max v(WL9) from=45.5n to=50n
let wrong = wrong + (top_9_9 lt 0.9*supply)
meas tran top_9_10 max v(WL10) from=45.5n to=50n
let wrong = wrong + (top_9_10 gt 0.1*supply)
meas tran top_9_11 max v(WL11) from=45.5n to=50n
let wrong = wrong + (top_9_11 gt 0.1*supply)
meas tran top_9_12 max v(WL12) from=45.5n to=50n
let wrong = wrong + (top_9_12 gt 0.1*supply)
meas tran top_9_13 max v(WL13) from=45.5n to=50n
let wrong = wrong + (top_9_13 gt 0.1*supply)
meas tran top_9_14 max v(WL14) from=45.5n to=50n
let wrong = wrong + (top_9_14 gt 0.1*supply)
meas tran top_9_15 max v(WL15) from=45.5n to=50n
let wrong = wrong + (top_9_15 gt 0.1*supply)
meas tran top_10_0 max v(WL0) from=50.5n to=55n
let wrong = wrong + (top_10_0 gt 0.1*supply)
meas tran top_10_1 max v(WL1) from=50.5n to=55n
let wrong = wrong + (top_10_1 gt 0.1*supply)
meas tran top_10_2 max v(WL2) from=50.5n to=55n
let wrong = wrong + (top_10_2 gt 0.1*supply)
meas tran top_10_3 max v(WL3) from=50.5n to=55n
let wrong = wrong + (top_10_3 gt 0.1*supply)
meas tran top_10_4 max v(WL4) from=50.5n to=55n
let wrong = wrong + (top_10_4 gt 0.1*supply)
meas tran top_10_5 max v(WL5) from=50.5n to=55n
let wrong = wrong + (top_10_5 gt 0.1*supply)
meas tran top_10_6 max v(WL6) from=50.5n to=55n
let wrong = wrong + (top_10_6 gt 0.1*supply)
meas tran top_10_7 max v(WL7) from=50.5n to=55n
let wrong = wrong + (top_10_7 gt 0.1*supply)
meas tran top_10_8 max v(WL8) from=50.5n to=55n
let wrong = wrong + (top_10_8 gt 0.1*supply)
meas tran top_10_9 max v(WL9) from=50.5n to=55n
let wrong = wrong + (top_10_9 gt 0.1*supply)
meas tran top_10_10 max v(WL10) from=50.5n to=55n
let wrong = wrong + (top_10_10 lt 0.9*supply)
meas tran top_10_11 max v(WL11) from=50.5n to=55n
let wrong = wrong + (top_10_11 gt 0.1*supply)
meas tran top_10_12 max v(WL12) from=50.5n to=55n
let wrong = wrong + (top_10_12 gt 0.1*supply)
meas tran top_10_13 max v(WL13) from=50.5n to=55n
let wrong = wrong + (top_10_13 gt 0.1*supply)
meas tran top_10_14 max v(WL14) from=50.5n to=55n
let wrong = wrong + (top_10_14 gt 0.1*supply)
meas tran top_10_15 max v(WL15) from=50.5n to=55n
let wrong = wrong + (top_10_15 gt 0.1*supply)
meas tran top_11_0 max v(WL0) from=55.5n to=60n
let wrong = wrong + (top_11_0 gt 0.1*supply)
meas tran top_11_1 max v(WL1) from=55.5n to=60n
let wrong = wrong + (top_11_1 gt 0.1*supply)
meas tran top_11_2 max v(WL2) from=55.5n to=60n
let wrong = wrong + (top_11_2 gt 0.1*supply)
meas tran top_11_3 max v(WL3) from=55.5n to=60n
let wrong = wrong + (top_11_3 gt 0.1*supply)
meas tran top_11_4 max v(WL4) from=55.5n to=60n
let wrong = wrong + (top_11_4 gt 0.1*supply)
meas tran top_11_5 max v(WL5) from=55.5n to=60n
let wrong = wrong + (top_11_5 gt 0.1*supply)
meas tran top_11_6 max v(WL6) from=55.5n to=60n
let wrong = wrong + (top_11_6 gt 0.1*supply)
meas tran top_11_7 max v(WL7) from=55.5n to=60n
let wrong = wrong + (top_11_7 gt 0.1*supply)
meas tran top_11_8 max v(WL8) from=55.5n to=60n
let wrong = wrong + (top_11_8 gt 0.1*supply)
meas tran top_11_9 max v(WL9) from=55.5n to=60n
let wrong = wrong + (top_11_9 gt 0.1*supply)
meas tran top_11_10 max v(WL10) from=55.5n to=60n
let wrong = wrong + (top_11_10 gt 0.1*supply)
meas tran top_11_11 max v(WL11) from=55.5n to=60n
let wrong = wrong + (top_11_11 lt 0.9*supply)
meas tran top_11_12 max v(WL12) from=55.5n to=60n
let wrong = wrong + (top_11_12 gt 0.1*supply)
meas tran top_11_13 max v(WL13) from=55.5n to=60n
let wrong = wrong + (top_11_13 gt 0.1*supply)
meas tran top_11_14 max v(WL14) from=55.5n to=60n
let wrong = wrong + (top_11_14 gt 0.1*supply)
meas tran top_11_15 max v(WL15) from=55.5n to=60n
let wrong = wrong + (top_11_15 gt 0.1*supply)
meas tran top_12_0 max v(WL0) from=60.5n to=65n
let wrong = wrong + (top_12_0 gt 0.1*supply)
meas tran top_12_1 max v(WL1) from=60.5n to=65n
let wrong = wrong + (top_12_1 gt 0.1*supply)
meas tran top_12_2 max v(WL2) from=60.5n to=65n
let wrong = wrong + (top_12_2 gt 0.1*supply)
meas tran top_12_3 max v(WL3) from=60.5n to=65n
let wrong = wrong + (top_12_3 gt 0.1*supply)
meas tran top_12_4 max v(WL4) from=60.5n to=65n
let wrong = wrong + (top_12_4 gt 0.1*supply)
meas tran top_12_5 max v(WL5) from=60.5n to=65n
let wrong = wrong + (top_12_5 gt 0.1*supply)
meas tran top_12_6 max v(WL6) from=60.5n to=65n
let wrong = wrong + (top_12_6 gt 0.1*supply)
meas tran top_12_7 max v(WL7) from=60.5n to=65n
let wrong = wrong + (top_12_7 gt 0.1*supply)
meas tran top_12_8 max v(WL8) from=60.5n to=65n
let wrong = wrong + (top_12_8 gt 0.1*supply)
meas tran top_12_9 max v(WL9) from=60.5n to=65n
let wrong = wrong + (top_12_9 gt 0.1*supply)
meas tran top_12_10 max v(WL10) from=60.5n to=65n
let wrong = wrong + (top_12_10 gt 0.1*supply)
meas tran top_12_11 max v(WL11) from=60.5n to=65n
let wrong = wrong + (top_12_11 gt 0.1*supply)
meas tran top_12_12 max v(WL12) from=60.5n to=65n
let wrong = wrong + (top_12_12 lt 0.9*supply)
meas tran top_12_13 max v(WL13) from=60.5n to=65n
let wrong = wrong + (top_12_13 gt 0.1*supply)
meas tran top_12_14 max v(WL14) from=60.5n to=65n
let wrong = wrong + (top_12_14 gt 0.1*supply)
meas tran top_12_15 max v(WL15) from=60.5n to=65n
let wrong = wrong + (top_12_15 gt 0.1*supply)
meas tran top_13_0 max v(WL0) from=65.5n to=70n
let wrong = wrong + (top_13_0 gt 0.1*supply)
meas tran top_13_1 max v(WL1) from=65.5n to=70n
let wrong = wrong + (top_13_1 gt 0.1*supply)
meas tran top_13_2 max v(WL2) from=65.5n to=70n
let wrong = wrong + (top_13_2 gt 0.1*supply)
meas tran top_13_3 max v(WL3) from=65.5n to=70n
let wrong = wrong + (top_13_3 gt 0.1*supply)
meas tran top_13_4 max v(WL4) from=65.5n to=70n
let wrong = wrong + (top_13_4 gt 0.1*supply)
meas tran top_13_5 max v(WL5) from=65.5n to=70n
let wrong = wrong + (top_13_5 gt 0.1*supply)
meas tran top_13_6 max v(WL6) from=65.5n to=70n
let wrong = wrong + (top_13_6 gt 0.1*supply)
meas tran top_13_7 max v(WL7) from=65.5n to=70n
let wrong = wrong + (top_13_7 gt 0.1*supply)
meas tran top_13_8 max v(WL8) from=65.5n to=70n
let wrong = wrong + (top_13_8 gt 0.1*supply)
meas tran top_13_9 max v(WL9) from=65.5n to=70n
let wrong = wrong + (top_13_9 gt 0.1*supply)
meas tran top_13_10 max v(WL10) from=65.5n to=70n
let wrong = wrong + (top_13_10 gt 0.1*supply)
meas tran top_13_11 max v(WL11) from=65.5n to=70n
let wrong = wrong + (top_13_11 gt 0.1*supply)
meas tran top_13_12 max v(WL12) from=65.5n to=70n
let wrong = wrong + (top_13_12 gt 0.1*supply)
meas tran top_13_13 max v(WL13) from=65.5n to=70n
let wrong = wrong + (top_13_13 lt 0.9*supply)
meas tran top_13_14 max v(WL14) from=65.5n to=70n
let wrong = wrong + (top_13_14 gt 0.1*supply)
meas tran top_13_15 max v(WL15) from=65.5n to=70n
let wrong = wrong + (top_13_15 gt 0.1*supply)
meas tran top_14_0 max v(WL0) from=70.5n to=75n
let wrong = wrong + (top_14_0 gt 0.1*supply)
meas tran top_14_1 max v(WL1) from=70.5n to=75n
let wrong = wrong + (top_14_1 gt 0.1*supply)
meas tran top_14_2 max v(WL2) from=70.5n to=75n
let wrong = wrong + (top_14_2 gt 0.1*supply)
meas tran top_14_3 max v(WL3) from=70.5n to=75n
let wrong = wrong + (top_14_3 gt 0.1*supply)
meas tran top_14_4 max v(WL4) from=70.5n to=75n
let wrong = wrong + (top_14_4 gt 0.1*supply)
meas tran top_14_5 max v(WL5) from=70.5n to=75n
let wrong = wrong + (top_14_5 gt 0.1*supply)
meas tran top_14_6 max v(WL6) from=70.5n to=75n
let wrong = wrong + (top_14_6 gt 0.1*supply)
meas tran top_14_7 max v(WL7) from=70.5n to=75n
let wrong = wrong + (top_14_7 gt 0.1*supply)
meas tran top_14_8 max v(WL8) from=70.5n to=75n
let wrong = wrong + (top_14_8 gt 0.1*supply)
meas tran top_14_9 max v(WL9) from=70.5n to=75n
let wrong = wrong + (top_14_9 gt 0.1*supply)
meas tran top_14_10 max v(WL10) from=70.5n to=75n
let wrong = wrong + (top_14_10 gt 0.1*supply)
meas tran top_14_11 max v(WL11) from=70.5n to=75n
let wrong = wrong + (top_14_11 gt 0.1*supply)
meas tran top_14_12 max v(WL12) from=70.5n to=75n
let wrong = wrong + (top_14_12 gt 0.1*supply)
meas tran top_14_13 max v(WL13) from=70.5n to=75n
let wrong = wrong + (top_14_13 gt 0.1*supply)
meas tran top_14_14 max v(WL14) from=70.5n to=75n
let wrong = wrong + (top_14_14 lt 0.9*supply)
meas tran top_14_15 max v(WL15) from=70.5n to=75n
let wrong = wrong + (top_14_15 gt 0.1*supply)
meas tran top_15_0 max v(WL0) from=75.5n to=80n
let wrong = wrong + (top_15_0 gt 0.1*supply)
meas tran top_15_1 max v(WL1) from=75.5n to=80n
let wrong = wrong + (top_15_1 gt 0.1*supply)
meas tran top_15_2 max v(WL2) from=75.5n to=80n
let wrong = wrong + (top_15_2 gt 0.1*supply)
meas tran top_15_3 max v(WL3) from=75.5n to=80n
let wrong = wrong + (top_15_3 gt 0.1*supply)
meas tran top_15_4 max v(WL4) from=75.5n to=80n
let wrong = wrong + (top_15_4 gt 0.1*supply)
meas tran top_15_5 max v(WL5) from=75.5n to=80n
let wrong = wrong + (top_15_5 gt 0.1*supply)
meas tran top_15_6 max v(WL6) from=75.5n to=80n
let wrong = wrong + (top_15_6 gt 0.1*supply)
meas tran top_15_7 max v(WL7) from=75.5n to=80n
let wrong = wrong + (top_15_7 gt 0.1*supply)
meas tran top_15_8 max v(WL8) from=75.5n to=80n
let wrong = wrong + (top_15_8 gt 0.1*supply)
meas tran top_15_9 max v(WL9) from=75.5n to=80n
let wrong = wrong + (top_15_9 gt 0.1*supply)
meas tran top_15_10 max v(WL10) from=75.5n to=80n
let wrong = wrong + (top_15_10 gt 0.1*supply)
meas tran top_15_11 max v(WL11) from=75.5n to=80n
let wrong = wrong + (top_15_11 gt 0.1*supply)
meas tran top_15_12 max v(WL12) from=75.5n to=80n
let wrong = wrong + (top_15_12 gt 0.1*supply)
meas tran top_15_13 max v(WL13) from=75.5n to=80n
let wrong = wrong + (top_15_13 gt 0.1*supply)
meas tran top_15_14 max v(WL14) from=75.5n to=80n
let wrong = wrong + (top_15_14 gt 0.1*supply)
meas tran top_15_15 max v(WL15) from=75.5n to=80n
let wrong = wrong + (top_15_15 lt 0.9*supply)
let wrong_wordlines = wrong
print wrong_wordlines
.endc
.end

write of a whole row on its rail, every bit flipping, both data values
* Written by benches/make_decks.py; edit that script, not this deck.

* Each block's supply has its own source, so the bench can split the write charge by path.
VDD VDD 0 {vdd}
VROW VROW 0 {vdd}
VWD VWD 0 {vdd}
VPC VPC 0 {vdd}
VDRV VDRV 0 {vdd}

* CONTROLS
* Writes start at 2 ns and 16 ns. PRE_B and WEN rise at the phase 0 edge, WL about 0.4 ns later
* as from the decoder, and WL stays high for phases 0 to 2. The 4 ns of precharge between the
* writes restore the bitlines; the macro has 10 ns there.
VPRE PRE_SRC 0 pwl(0 0 2n 0 2.05n {vdd} 12n {vdd} 12.05n 0 16n 0 16.05n {vdd} 26n {vdd} 26.05n 0)
VWEN WEN_SRC 0 pwl(0 0 2n 0 2.05n {vdd} 12n {vdd} 12.05n 0 16n 0 16.05n {vdd} 26n {vdd} 26.05n 0)
VWL WL_SRC 0 pwl(0 0 2.4n 0 2.45n {vdd} 9.9n {vdd} 9.95n 0 16.4n 0 16.45n {vdd} 23.9n {vdd} 23.95n 0)
VD D_SRC 0 pwl(0 0 14n 0 14.05n {vdd})
XBPRE PRE_B PRE_SRC VDRV 0 sg13g2_buf_16
XBWEN WEN WEN_SRC VDRV 0 sg13g2_buf_8
XBWL WL WL_SRC VDRV 0 sg13g2_buf_8
XBD D D_SRC VDRV 0 sg13g2_buf_4
XCPRE PRE_B 0 cparasitic c=19.2f
XCWEN WEN 0 cparasitic c=19.2f
XCWL WL 0 cparasitic c=17f

* ROW SUPPLY
XRS WL WEN VDDC VROW 0 rowsupply

* COLUMNS
XC0 BL0 BLB0 WL VDDC VDD 0 rhbd10t
XPRE0 BL0 BLB0 PRE_B VPC precharge
XWD0 BL0 BLB0 D WEN VWD 0 writedrv
XL0 BL0 BLB0 0 unselected
XC1 BL1 BLB1 WL VDDC VDD 0 rhbd10t
XPRE1 BL1 BLB1 PRE_B VPC precharge
XWD1 BL1 BLB1 D WEN VWD 0 writedrv
XL1 BL1 BLB1 0 unselected
XC2 BL2 BLB2 WL VDDC VDD 0 rhbd10t
XPRE2 BL2 BLB2 PRE_B VPC precharge
XWD2 BL2 BLB2 D WEN VWD 0 writedrv
XL2 BL2 BLB2 0 unselected
XC3 BL3 BLB3 WL VDDC VDD 0 rhbd10t
XPRE3 BL3 BLB3 PRE_B VPC precharge
XWD3 BL3 BLB3 D WEN VWD 0 writedrv
XL3 BL3 BLB3 0 unselected
XC4 BL4 BLB4 WL VDDC VDD 0 rhbd10t
XPRE4 BL4 BLB4 PRE_B VPC precharge
XWD4 BL4 BLB4 D WEN VWD 0 writedrv
XL4 BL4 BLB4 0 unselected
XC5 BL5 BLB5 WL VDDC VDD 0 rhbd10t
XPRE5 BL5 BLB5 PRE_B VPC precharge
XWD5 BL5 BLB5 D WEN VWD 0 writedrv
XL5 BL5 BLB5 0 unselected
XC6 BL6 BLB6 WL VDDC VDD 0 rhbd10t
XPRE6 BL6 BLB6 PRE_B VPC precharge
XWD6 BL6 BLB6 D WEN VWD 0 writedrv
XL6 BL6 BLB6 0 unselected
XC7 BL7 BLB7 WL VDDC VDD 0 rhbd10t
XPRE7 BL7 BLB7 PRE_B VPC precharge
XWD7 BL7 BLB7 D WEN VWD 0 writedrv
XL7 BL7 BLB7 0 unselected
XC8 BL8 BLB8 WL VDDC VDD 0 rhbd10t
XPRE8 BL8 BLB8 PRE_B VPC precharge
XWD8 BL8 BLB8 D WEN VWD 0 writedrv
XL8 BL8 BLB8 0 unselected
XC9 BL9 BLB9 WL VDDC VDD 0 rhbd10t
XPRE9 BL9 BLB9 PRE_B VPC precharge
XWD9 BL9 BLB9 D WEN VWD 0 writedrv
XL9 BL9 BLB9 0 unselected
XC10 BL10 BLB10 WL VDDC VDD 0 rhbd10t
XPRE10 BL10 BLB10 PRE_B VPC precharge
XWD10 BL10 BLB10 D WEN VWD 0 writedrv
XL10 BL10 BLB10 0 unselected
XC11 BL11 BLB11 WL VDDC VDD 0 rhbd10t
XPRE11 BL11 BLB11 PRE_B VPC precharge
XWD11 BL11 BLB11 D WEN VWD 0 writedrv
XL11 BL11 BLB11 0 unselected
XC12 BL12 BLB12 WL VDDC VDD 0 rhbd10t
XPRE12 BL12 BLB12 PRE_B VPC precharge
XWD12 BL12 BLB12 D WEN VWD 0 writedrv
XL12 BL12 BLB12 0 unselected
XC13 BL13 BLB13 WL VDDC VDD 0 rhbd10t
XPRE13 BL13 BLB13 PRE_B VPC precharge
XWD13 BL13 BLB13 D WEN VWD 0 writedrv
XL13 BL13 BLB13 0 unselected
XC14 BL14 BLB14 WL VDDC VDD 0 rhbd10t
XPRE14 BL14 BLB14 PRE_B VPC precharge
XWD14 BL14 BLB14 D WEN VWD 0 writedrv
XL14 BL14 BLB14 0 unselected
XC15 BL15 BLB15 WL VDDC VDD 0 rhbd10t
XPRE15 BL15 BLB15 PRE_B VPC precharge
XWD15 BL15 BLB15 D WEN VWD 0 writedrv
XL15 BL15 BLB15 0 unselected

* UNSELECTED CELLS OF A COLUMN
.subckt unselected BL BLB VSS
XN5 BLB VSS VSS VSS sg13_lv_nmos w=45u l=0.13u ad=8.55p as=15.3p pd=56.4u ps=110.4u ; 15 x N5, storage side at VSS
XN6 BL VSS VSS VSS sg13_lv_nmos w=45u l=0.13u ad=8.55p as=15.3p pd=56.4u ps=110.4u ; 15 x N6
XCBL BL VSS cparasitic c=19f ; extracted wiring of the drawn column
XCBLB BLB VSS cparasitic c=21f
.ends unselected

* EVERY CELL STARTS AT 1
.ic v(xc0.i1)={vdd} v(xc0.i2)=0 v(xc0.i3)={vdd} v(xc0.i4)=0
.ic v(xc1.i1)={vdd} v(xc1.i2)=0 v(xc1.i3)={vdd} v(xc1.i4)=0
.ic v(xc2.i1)={vdd} v(xc2.i2)=0 v(xc2.i3)={vdd} v(xc2.i4)=0
.ic v(xc3.i1)={vdd} v(xc3.i2)=0 v(xc3.i3)={vdd} v(xc3.i4)=0
.ic v(xc4.i1)={vdd} v(xc4.i2)=0 v(xc4.i3)={vdd} v(xc4.i4)=0
.ic v(xc5.i1)={vdd} v(xc5.i2)=0 v(xc5.i3)={vdd} v(xc5.i4)=0
.ic v(xc6.i1)={vdd} v(xc6.i2)=0 v(xc6.i3)={vdd} v(xc6.i4)=0
.ic v(xc7.i1)={vdd} v(xc7.i2)=0 v(xc7.i3)={vdd} v(xc7.i4)=0
.ic v(xc8.i1)={vdd} v(xc8.i2)=0 v(xc8.i3)={vdd} v(xc8.i4)=0
.ic v(xc9.i1)={vdd} v(xc9.i2)=0 v(xc9.i3)={vdd} v(xc9.i4)=0
.ic v(xc10.i1)={vdd} v(xc10.i2)=0 v(xc10.i3)={vdd} v(xc10.i4)=0
.ic v(xc11.i1)={vdd} v(xc11.i2)=0 v(xc11.i3)={vdd} v(xc11.i4)=0
.ic v(xc12.i1)={vdd} v(xc12.i2)=0 v(xc12.i3)={vdd} v(xc12.i4)=0
.ic v(xc13.i1)={vdd} v(xc13.i2)=0 v(xc13.i3)={vdd} v(xc13.i4)=0
.ic v(xc14.i1)={vdd} v(xc14.i2)=0 v(xc14.i3)={vdd} v(xc14.i4)=0
.ic v(xc15.i1)={vdd} v(xc15.i2)=0 v(xc15.i3)={vdd} v(xc15.i4)=0

.option method=gear reltol=1e-4 trtol=1 klu
.control
save v(VDD) v(WL) v(VDDC) i(VDD) i(VROW) i(VWD) i(VPC) i(VDRV) v(xc0.i1) v(xc0.i2) v(xc0.i3) v(xc0.i4) v(xc1.i1) v(xc1.i2) v(xc1.i3) v(xc1.i4) v(xc2.i1) v(xc2.i2) v(xc2.i3) v(xc2.i4) v(xc3.i1) v(xc3.i2) v(xc3.i3) v(xc3.i4) v(xc4.i1) v(xc4.i2) v(xc4.i3) v(xc4.i4) v(xc5.i1) v(xc5.i2) v(xc5.i3) v(xc5.i4) v(xc6.i1) v(xc6.i2) v(xc6.i3) v(xc6.i4) v(xc7.i1) v(xc7.i2) v(xc7.i3) v(xc7.i4) v(xc8.i1) v(xc8.i2) v(xc8.i3) v(xc8.i4) v(xc9.i1) v(xc9.i2) v(xc9.i3) v(xc9.i4) v(xc10.i1) v(xc10.i2) v(xc10.i3) v(xc10.i4) v(xc11.i1) v(xc11.i2) v(xc11.i3) v(xc11.i4) v(xc12.i1) v(xc12.i2) v(xc12.i3) v(xc12.i4) v(xc13.i1) v(xc13.i2) v(xc13.i3) v(xc13.i4) v(xc14.i1) v(xc14.i2) v(xc14.i3) v(xc14.i4) v(xc15.i1) v(xc15.i2) v(xc15.i3) v(xc15.i4)
tran 5p 26.5n 0 50p
let supply = v(VDD)[0]
meas tran wl_0 when v(WL)=0.5*supply rise=1
meas tran wl_1 when v(WL)=0.5*supply rise=2

* WRITE TIME PER CELL
* A write is done from the last time a node was outside its new band, 10% of VDD from the rail.
* One still outside when WL has fallen counts as 10 ns.
let write_worst = 0
let slow_writes = 0
let new = (v(xc0.i1) lt 0.1*supply) and (v(xc0.i3) lt 0.1*supply) and (v(xc0.i2) gt 0.9*supply) and (v(xc0.i4) gt 0.9*supply)
let window = (time gt wl_0) and (time lt 1.2e-08)
let flip = vecmax((1 - new)*window*time) - wl_0
if vecmax(window*(1 - new)*(time gt 1.2e-08-1n)) > 0
  let flip = 10n
end
let write_worst = max(write_worst, flip)
let slow_writes = slow_writes + (flip gt 2n)
let new = (v(xc0.i1) gt 0.9*supply) and (v(xc0.i3) gt 0.9*supply) and (v(xc0.i2) lt 0.1*supply) and (v(xc0.i4) lt 0.1*supply)
let window = (time gt wl_1) and (time lt 2.6e-08)
let flip = vecmax((1 - new)*window*time) - wl_1
if vecmax(window*(1 - new)*(time gt 2.6e-08-1n)) > 0
  let flip = 10n
end
let write_worst = max(write_worst, flip)
let slow_writes = slow_writes + (flip gt 2n)
let new = (v(xc1.i1) lt 0.1*supply) and (v(xc1.i3) lt 0.1*supply) and (v(xc1.i2) gt 0.9*supply) and (v(xc1.i4) gt 0.9*supply)
let window = (time gt wl_0) and (time lt 1.2e-08)
let flip = vecmax((1 - new)*window*time) - wl_0
if vecmax(window*(1 - new)*(time gt 1.2e-08-1n)) > 0
  let flip = 10n
end
let write_worst = max(write_worst, flip)
let slow_writes = slow_writes + (flip gt 2n)
let new = (v(xc1.i1) gt 0.9*supply) and (v(xc1.i3) gt 0.9*supply) and (v(xc1.i2) lt 0.1*supply) and (v(xc1.i4) lt 0.1*supply)
let window = (time gt wl_1) and (time lt 2.6e-08)
let flip = vecmax((1 - new)*window*time) - wl_1
if vecmax(window*(1 - new)*(time gt 2.6e-08-1n)) > 0
  let flip = 10n
end
let write_worst = max(write_worst, flip)
let slow_writes = slow_writes + (flip gt 2n)
let new = (v(xc2.i1) lt 0.1*supply) and (v(xc2.i3) lt 0.1*supply) and (v(xc2.i2) gt 0.9*supply) and (v(xc2.i4) gt 0.9*supply)
let window = (time gt wl_0) and (time lt 1.2e-08)
let flip = vecmax((1 - new)*window*time) - wl_0
if vecmax(window*(1 - new)*(time gt 1.2e-08-1n)) > 0
  let flip = 10n
end
let write_worst = max(write_worst, flip)
let slow_writes = slow_writes + (flip gt 2n)
let new = (v(xc2.i1) gt 0.9*supply) and (v(xc2.i3) gt 0.9*supply) and (v(xc2.i2) lt 0.1*supply) and (v(xc2.i4) lt 0.1*supply)
let window = (time gt wl_1) and (time lt 2.6e-08)
let flip = vecmax((1 - new)*window*time) - wl_1
if vecmax(window*(1 - new)*(time gt 2.6e-08-1n)) > 0
  let flip = 10n
end
let write_worst = max(write_worst, flip)
let slow_writes = slow_writes + (flip gt 2n)
let new = (v(xc3.i1) lt 0.1*supply) and (v(xc3.i3) lt 0.1*supply) and (v(xc3.i2) gt 0.9*supply) and (v(xc3.i4) gt 0.9*supply)
let window = (time gt wl_0) and (time lt 1.2e-08)
let flip = vecmax((1 - new)*window*time) - wl_0
if vecmax(window*(1 - new)*(time gt 1.2e-08-1n)) > 0
  let flip = 10n
end
let write_worst = max(write_worst, flip)
let slow_writes = slow_writes + (flip gt 2n)
let new = (v(xc3.i1) gt 0.9*supply) and (v(xc3.i3) gt 0.9*supply) and (v(xc3.i2) lt 0.1*supply) and (v(xc3.i4) lt 0.1*supply)
let window = (time gt wl_1) and (time lt 2.6e-08)
let flip = vecmax((1 - new)*window*time) - wl_1
if vecmax(window*(1 - new)*(time gt 2.6e-08-1n)) > 0
  let flip = 10n
end
let write_worst = max(write_worst, flip)
let slow_writes = slow_writes + (flip gt 2n)
let new = (v(xc4.i1) lt 0.1*supply) and (v(xc4.i3) lt 0.1*supply) and (v(xc4.i2) gt 0.9*supply) and (v(xc4.i4) gt 0.9*supply)
let window = (time gt wl_0) and (time lt 1.2e-08)
let flip = vecmax((1 - new)*window*time) - wl_0
if vecmax(window*(1 - new)*(time gt 1.2e-08-1n)) > 0
  let flip = 10n
end
let write_worst = max(write_worst, flip)
let slow_writes = slow_writes + (flip gt 2n)
let new = (v(xc4.i1) gt 0.9*supply) and (v(xc4.i3) gt 0.9*supply) and (v(xc4.i2) lt 0.1*supply) and (v(xc4.i4) lt 0.1*supply)
let window = (time gt wl_1) and (time lt 2.6e-08)
let flip = vecmax((1 - new)*window*time) - wl_1
if vecmax(window*(1 - new)*(time gt 2.6e-08-1n)) > 0
  let flip = 10n
end
let write_worst = max(write_worst, flip)
let slow_writes = slow_writes + (flip gt 2n)
let new = (v(xc5.i1) lt 0.1*supply) and (v(xc5.i3) lt 0.1*supply) and (v(xc5.i2) gt 0.9*supply) and (v(xc5.i4) gt 0.9*supply)
let window = (time gt wl_0) and (time lt 1.2e-08)
let flip = vecmax((1 - new)*window*time) - wl_0
if vecmax(window*(1 - new)*(time gt 1.2e-08-1n)) > 0
  let flip = 10n
end
let write_worst = max(write_worst, flip)
let slow_writes = slow_writes + (flip gt 2n)
let new = (v(xc5.i1) gt 0.9*supply) and (v(xc5.i3) gt 0.9*supply) and (v(xc5.i2) lt 0.1*supply) and (v(xc5.i4) lt 0.1*supply)
let window = (time gt wl_1) and (time lt 2.6e-08)
let flip = vecmax((1 - new)*window*time) - wl_1
if vecmax(window*(1 - new)*(time gt 2.6e-08-1n)) > 0
  let flip = 10n
end
let write_worst = max(write_worst, flip)
let slow_writes = slow_writes + (flip gt 2n)
let new = (v(xc6.i1) lt 0.1*supply) and (v(xc6.i3) lt 0.1*supply) and (v(xc6.i2) gt 0.9*supply) and (v(xc6.i4) gt 0.9*supply)
let window = (time gt wl_0) and (time lt 1.2e-08)
let flip = vecmax((1 - new)*window*time) - wl_0
if vecmax(window*(1 - new)*(time gt 1.2e-08-1n)) > 0
  let flip = 10n
end
let write_worst = max(write_worst, flip)
let slow_writes = slow_writes + (flip gt 2n)
let new = (v(xc6.i1) gt 0.9*supply) and (v(xc6.i3) gt 0.9*supply) and (v(xc6.i2) lt 0.1*supply) and (v(xc6.i4) lt 0.1*supply)
let window = (time gt wl_1) and (time lt 2.6e-08)
let flip = vecmax((1 - new)*window*time) - wl_1
if vecmax(window*(1 - new)*(time gt 2.6e-08-1n)) > 0
  let flip = 10n
end
let write_worst = max(write_worst, flip)
let slow_writes = slow_writes + (flip gt 2n)
let new = (v(xc7.i1) lt 0.1*supply) and (v(xc7.i3) lt 0.1*supply) and (v(xc7.i2) gt 0.9*supply) and (v(xc7.i4) gt 0.9*supply)
let window = (time gt wl_0) and (time lt 1.2e-08)
let flip = vecmax((1 - new)*window*time) - wl_0
if vecmax(window*(1 - new)*(time gt 1.2e-08-1n)) > 0
  let flip = 10n
end
let write_worst = max(write_worst, flip)
let slow_writes = slow_writes + (flip gt 2n)
let new = (v(xc7.i1) gt 0.9*supply) and (v(xc7.i3) gt 0.9*supply) and (v(xc7.i2) lt 0.1*supply) and (v(xc7.i4) lt 0.1*supply)
let window = (time gt wl_1) and (time lt 2.6e-08)
let flip = vecmax((1 - new)*window*time) - wl_1
if vecmax(window*(1 - new)*(time gt 2.6e-08-1n)) > 0
  let flip = 10n
end
let write_worst = max(write_worst, flip)
let slow_writes = slow_writes + (flip gt 2n)
let new = (v(xc8.i1) lt 0.1*supply) and (v(xc8.i3) lt 0.1*supply) and (v(xc8.i2) gt 0.9*supply) and (v(xc8.i4) gt 0.9*supply)
let window = (time gt wl_0) and (time lt 1.2e-08)
let flip = vecmax((1 - new)*window*time) - wl_0
if vecmax(window*(1 - new)*(time gt 1.2e-08-1n)) > 0
  let flip = 10n
end
let write_worst = max(write_worst, flip)
let slow_writes = slow_writes + (flip gt 2n)
let new = (v(xc8.i1) gt 0.9*supply) and (v(xc8.i3) gt 0.9*supply) and (v(xc8.i2) lt 0.1*supply) and (v(xc8.i4) lt 0.1*supply)
let window = (time gt wl_1) and (time lt 2.6e-08)
let flip = vecmax((1 - new)*window*time) - wl_1
if vecmax(window*(1 - new)*(time gt 2.6e-08-1n)) > 0
  let flip = 10n
end
let write_worst = max(write_worst, flip)
let slow_writes = slow_writes + (flip gt 2n)
let new = (v(xc9.i1) lt 0.1*supply) and (v(xc9.i3) lt 0.1*supply) and (v(xc9.i2) gt 0.9*supply) and (v(xc9.i4) gt 0.9*supply)
let window = (time gt wl_0) and (time lt 1.2e-08)
let flip = vecmax((1 - new)*window*time) - wl_0
if vecmax(window*(1 - new)*(time gt 1.2e-08-1n)) > 0
  let flip = 10n
end
let write_worst = max(write_worst, flip)
let slow_writes = slow_writes + (flip gt 2n)
let new = (v(xc9.i1) gt 0.9*supply) and (v(xc9.i3) gt 0.9*supply) and (v(xc9.i2) lt 0.1*supply) and (v(xc9.i4) lt 0.1*supply)
let window = (time gt wl_1) and (time lt 2.6e-08)
let flip = vecmax((1 - new)*window*time) - wl_1
if vecmax(window*(1 - new)*(time gt 2.6e-08-1n)) > 0
  let flip = 10n
end
let write_worst = max(write_worst, flip)
let slow_writes = slow_writes + (flip gt 2n)
let new = (v(xc10.i1) lt 0.1*supply) and (v(xc10.i3) lt 0.1*supply) and (v(xc10.i2) gt 0.9*supply) and (v(xc10.i4) gt 0.9*supply)
let window = (time gt wl_0) and (time lt 1.2e-08)
let flip = vecmax((1 - new)*window*time) - wl_0
if vecmax(window*(1 - new)*(time gt 1.2e-08-1n)) > 0
  let flip = 10n
end
let write_worst = max(write_worst, flip)
let slow_writes = slow_writes + (flip gt 2n)
let new = (v(xc10.i1) gt 0.9*supply) and (v(xc10.i3) gt 0.9*supply) and (v(xc10.i2) lt 0.1*supply) and (v(xc10.i4) lt 0.1*supply)
let window = (time gt wl_1) and (time lt 2.6e-08)
let flip = vecmax((1 - new)*window*time) - wl_1
if vecmax(window*(1 - new)*(time gt 2.6e-08-1n)) > 0
  let flip = 10n
end
let write_worst = max(write_worst, flip)
let slow_writes = slow_writes + (flip gt 2n)
let new = (v(xc11.i1) lt 0.1*supply) and (v(xc11.i3) lt 0.1*supply) and (v(xc11.i2) gt 0.9*supply) and (v(xc11.i4) gt 0.9*supply)
let window = (time gt wl_0) and (time lt 1.2e-08)
let flip = vecmax((1 - new)*window*time) - wl_0
if vecmax(window*(1 - new)*(time gt 1.2e-08-1n)) > 0
  let flip = 10n
end
let write_worst = max(write_worst, flip)
let slow_writes = slow_writes + (flip gt 2n)
let new = (v(xc11.i1) gt 0.9*supply) and (v(xc11.i3) gt 0.9*supply) and (v(xc11.i2) lt 0.1*supply) and (v(xc11.i4) lt 0.1*supply)
let window = (time gt wl_1) and (time lt 2.6e-08)
let flip = vecmax((1 - new)*window*time) - wl_1
if vecmax(window*(1 - new)*(time gt 2.6e-08-1n)) > 0
  let flip = 10n
end
let write_worst = max(write_worst, flip)
let slow_writes = slow_writes + (flip gt 2n)
let new = (v(xc12.i1) lt 0.1*supply) and (v(xc12.i3) lt 0.1*supply) and (v(xc12.i2) gt 0.9*supply) and (v(xc12.i4) gt 0.9*supply)
let window = (time gt wl_0) and (time lt 1.2e-08)
let flip = vecmax((1 - new)*window*time) - wl_0
if vecmax(window*(1 - new)*(time gt 1.2e-08-1n)) > 0
  let flip = 10n
end
let write_worst = max(write_worst, flip)
let slow_writes = slow_writes + (flip gt 2n)
let new = (v(xc12.i1) gt 0.9*supply) and (v(xc12.i3) gt 0.9*supply) and (v(xc12.i2) lt 0.1*supply) and (v(xc12.i4) lt 0.1*supply)
let window = (time gt wl_1) and (time lt 2.6e-08)
let flip = vecmax((1 - new)*window*time) - wl_1
if vecmax(window*(1 - new)*(time gt 2.6e-08-1n)) > 0
  let flip = 10n
end
let write_worst = max(write_worst, flip)
let slow_writes = slow_writes + (flip gt 2n)
let new = (v(xc13.i1) lt 0.1*supply) and (v(xc13.i3) lt 0.1*supply) and (v(xc13.i2) gt 0.9*supply) and (v(xc13.i4) gt 0.9*supply)
let window = (time gt wl_0) and (time lt 1.2e-08)
let flip = vecmax((1 - new)*window*time) - wl_0
if vecmax(window*(1 - new)*(time gt 1.2e-08-1n)) > 0
  let flip = 10n
end
let write_worst = max(write_worst, flip)
let slow_writes = slow_writes + (flip gt 2n)
let new = (v(xc13.i1) gt 0.9*supply) and (v(xc13.i3) gt 0.9*supply) and (v(xc13.i2) lt 0.1*supply) and (v(xc13.i4) lt 0.1*supply)
let window = (time gt wl_1) and (time lt 2.6e-08)
let flip = vecmax((1 - new)*window*time) - wl_1
if vecmax(window*(1 - new)*(time gt 2.6e-08-1n)) > 0
  let flip = 10n
end
let write_worst = max(write_worst, flip)
let slow_writes = slow_writes + (flip gt 2n)
let new = (v(xc14.i1) lt 0.1*supply) and (v(xc14.i3) lt 0.1*supply) and (v(xc14.i2) gt 0.9*supply) and (v(xc14.i4) gt 0.9*supply)
let window = (time gt wl_0) and (time lt 1.2e-08)
let flip = vecmax((1 - new)*window*time) - wl_0
if vecmax(window*(1 - new)*(time gt 1.2e-08-1n)) > 0
  let flip = 10n
end
let write_worst = max(write_worst, flip)
let slow_writes = slow_writes + (flip gt 2n)
let new = (v(xc14.i1) gt 0.9*supply) and (v(xc14.i3) gt 0.9*supply) and (v(xc14.i2) lt 0.1*supply) and (v(xc14.i4) lt 0.1*supply)
let window = (time gt wl_1) and (time lt 2.6e-08)
let flip = vecmax((1 - new)*window*time) - wl_1
if vecmax(window*(1 - new)*(time gt 2.6e-08-1n)) > 0
  let flip = 10n
end
let write_worst = max(write_worst, flip)
let slow_writes = slow_writes + (flip gt 2n)
let new = (v(xc15.i1) lt 0.1*supply) and (v(xc15.i3) lt 0.1*supply) and (v(xc15.i2) gt 0.9*supply) and (v(xc15.i4) gt 0.9*supply)
let window = (time gt wl_0) and (time lt 1.2e-08)
let flip = vecmax((1 - new)*window*time) - wl_0
if vecmax(window*(1 - new)*(time gt 1.2e-08-1n)) > 0
  let flip = 10n
end
let write_worst = max(write_worst, flip)
let slow_writes = slow_writes + (flip gt 2n)
let new = (v(xc15.i1) gt 0.9*supply) and (v(xc15.i3) gt 0.9*supply) and (v(xc15.i2) lt 0.1*supply) and (v(xc15.i4) lt 0.1*supply)
let window = (time gt wl_1) and (time lt 2.6e-08)
let flip = vecmax((1 - new)*window*time) - wl_1
if vecmax(window*(1 - new)*(time gt 2.6e-08-1n)) > 0
  let flip = 10n
end
let write_worst = max(write_worst, flip)
let slow_writes = slow_writes + (flip gt 2n)
let write_ns = write_worst*1e9

* WRITE CHARGE BY PATH, WRITE OF 0
meas tran q_rail integ i(VROW) from=2n to=12n
meas tran q_cells integ i(VDD) from=2n to=12n
meas tran q_drivers integ i(VWD) from=2n to=12n
meas tran q_restore integ i(VPC) from=12n to=16n
let rail_pc = -q_rail*1e12
let cells_pc = -q_cells*1e12
let drivers_pc = -q_drivers*1e12
let restore_pc = -q_restore*1e12
print write_ns slow_writes rail_pc cells_pc drivers_pc restore_pc
.endc
.end

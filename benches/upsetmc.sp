upset recovery within 2 ns under mismatch, single nodes at 30 fC and protected pairs at 15 fC
* Written by benches/make_decks.py; edit that script, not this deck.

.param tstrike=3n
.func strike(q) {q*1e-15/48e-12*(exp(-(time-tstrike)/50e-12)-exp(-(time-tstrike)/2e-12))}
* The strike sources set no breakpoint of their own. This source's corner puts a time point at the
* strike's start, so the first step into the 2 ps rise is short and the whole charge is injected.
VMARK MARK 0 pwl(0 0 {tstrike} 0 {tstrike+1p} 1)
RMARK MARK 0 1meg

* One row a case: the struck cell on a precharged bitline pair with an idle write driver, and the
* row's other 15 cells and its header on the same rail. The other cells' bitlines sit at VDD.
.subckt strikerow VDD VSS PRE_B WEN WL D q1=0 q2=0 q3=0 q4=0
XCELL BL BLB WL VDDC VDD VSS rhbd10t
XPRE BL BLB PRE_B VDD precharge
XWD BL BLB D WEN VDD VSS writedrv
XCBL BL VSS cparasitic c=30f
XCBLB BLB VSS cparasitic c=30f
XRS WL WEN VDDC VDD VSS rowsupply
XCVDDC VDDC VSS cparasitic c=19.2f
XL1 VDD VDD WL VDDC VDD VSS rhbd10t
XL2 VDD VDD WL VDDC VDD VSS rhbd10t
XL3 VDD VDD WL VDDC VDD VSS rhbd10t
XL4 VDD VDD WL VDDC VDD VSS rhbd10t
XL5 VDD VDD WL VDDC VDD VSS rhbd10t
XL6 VDD VDD WL VDDC VDD VSS rhbd10t
XL7 VDD VDD WL VDDC VDD VSS rhbd10t
XL8 VDD VDD WL VDDC VDD VSS rhbd10t
XL9 VDD VDD WL VDDC VDD VSS rhbd10t
XL10 VDD VDD WL VDDC VDD VSS rhbd10t
XL11 VDD VDD WL VDDC VDD VSS rhbd10t
XL12 VDD VDD WL VDDC VDD VSS rhbd10t
XL13 VDD VDD WL VDDC VDD VSS rhbd10t
XL14 VDD VDD WL VDDC VDD VSS rhbd10t
XL15 VDD VDD WL VDDC VDD VSS rhbd10t
BS1 XCELL.I1 VSS I = time > tstrike ? strike(q1) : 0
BS2 XCELL.I2 VSS I = time > tstrike ? strike(q2) : 0
BS3 XCELL.I3 VSS I = time > tstrike ? strike(q3) : 0
BS4 XCELL.I4 VSS I = time > tstrike ? strike(q4) : 0
.ends strikerow

* SUPPLY AND IDLE CONTROLS
VDD VDD 0 {vdd}
VLOW LOW 0 0
XBPRE PRE_B LOW VDD 0 sg13g2_buf_4
XBWEN WEN LOW VDD 0 sg13g2_buf_4
XBWL WL LOW VDD 0 sg13g2_buf_4
XBD D LOW VDD 0 sg13g2_buf_4

* CASES
X0 VDD 0 PRE_B WEN WL D strikerow q1=30  ; single, stored 1
X1 VDD 0 PRE_B WEN WL D strikerow q2=-30  ; single, stored 1
X2 VDD 0 PRE_B WEN WL D strikerow q3=30  ; single, stored 1
X3 VDD 0 PRE_B WEN WL D strikerow q4=-30  ; single, stored 1
X4 VDD 0 PRE_B WEN WL D strikerow q1=-30  ; single, stored 0
X5 VDD 0 PRE_B WEN WL D strikerow q2=30  ; single, stored 0
X6 VDD 0 PRE_B WEN WL D strikerow q3=-30  ; single, stored 0
X7 VDD 0 PRE_B WEN WL D strikerow q4=30  ; single, stored 0
X8 VDD 0 PRE_B WEN WL D strikerow q1=15 q4=-15  ; protected, stored 1
X9 VDD 0 PRE_B WEN WL D strikerow q2=-15 q3=15  ; protected, stored 1
X10 VDD 0 PRE_B WEN WL D strikerow q1=-15 q2=15  ; protected, stored 0
X11 VDD 0 PRE_B WEN WL D strikerow q3=-15 q4=15  ; protected, stored 0

* STORED DATA
* A stored 1 is I1 = I3 = 1 and I2 = I4 = 0. Every cell of a row holds the struck cell's value.
.ic v(x0.vddc)={vdd} v(x0.bl)={vdd} v(x0.blb)={vdd}
.ic v(x0.xcell.i1)={vdd} v(x0.xcell.i2)=0 v(x0.xcell.i3)={vdd} v(x0.xcell.i4)=0
.ic v(x0.xl1.i1)={vdd} v(x0.xl1.i2)=0 v(x0.xl1.i3)={vdd} v(x0.xl1.i4)=0
.ic v(x0.xl2.i1)={vdd} v(x0.xl2.i2)=0 v(x0.xl2.i3)={vdd} v(x0.xl2.i4)=0
.ic v(x0.xl3.i1)={vdd} v(x0.xl3.i2)=0 v(x0.xl3.i3)={vdd} v(x0.xl3.i4)=0
.ic v(x0.xl4.i1)={vdd} v(x0.xl4.i2)=0 v(x0.xl4.i3)={vdd} v(x0.xl4.i4)=0
.ic v(x0.xl5.i1)={vdd} v(x0.xl5.i2)=0 v(x0.xl5.i3)={vdd} v(x0.xl5.i4)=0
.ic v(x0.xl6.i1)={vdd} v(x0.xl6.i2)=0 v(x0.xl6.i3)={vdd} v(x0.xl6.i4)=0
.ic v(x0.xl7.i1)={vdd} v(x0.xl7.i2)=0 v(x0.xl7.i3)={vdd} v(x0.xl7.i4)=0
.ic v(x0.xl8.i1)={vdd} v(x0.xl8.i2)=0 v(x0.xl8.i3)={vdd} v(x0.xl8.i4)=0
.ic v(x0.xl9.i1)={vdd} v(x0.xl9.i2)=0 v(x0.xl9.i3)={vdd} v(x0.xl9.i4)=0
.ic v(x0.xl10.i1)={vdd} v(x0.xl10.i2)=0 v(x0.xl10.i3)={vdd} v(x0.xl10.i4)=0
.ic v(x0.xl11.i1)={vdd} v(x0.xl11.i2)=0 v(x0.xl11.i3)={vdd} v(x0.xl11.i4)=0
.ic v(x0.xl12.i1)={vdd} v(x0.xl12.i2)=0 v(x0.xl12.i3)={vdd} v(x0.xl12.i4)=0
.ic v(x0.xl13.i1)={vdd} v(x0.xl13.i2)=0 v(x0.xl13.i3)={vdd} v(x0.xl13.i4)=0
.ic v(x0.xl14.i1)={vdd} v(x0.xl14.i2)=0 v(x0.xl14.i3)={vdd} v(x0.xl14.i4)=0
.ic v(x0.xl15.i1)={vdd} v(x0.xl15.i2)=0 v(x0.xl15.i3)={vdd} v(x0.xl15.i4)=0
.ic v(x1.vddc)={vdd} v(x1.bl)={vdd} v(x1.blb)={vdd}
.ic v(x1.xcell.i1)={vdd} v(x1.xcell.i2)=0 v(x1.xcell.i3)={vdd} v(x1.xcell.i4)=0
.ic v(x1.xl1.i1)={vdd} v(x1.xl1.i2)=0 v(x1.xl1.i3)={vdd} v(x1.xl1.i4)=0
.ic v(x1.xl2.i1)={vdd} v(x1.xl2.i2)=0 v(x1.xl2.i3)={vdd} v(x1.xl2.i4)=0
.ic v(x1.xl3.i1)={vdd} v(x1.xl3.i2)=0 v(x1.xl3.i3)={vdd} v(x1.xl3.i4)=0
.ic v(x1.xl4.i1)={vdd} v(x1.xl4.i2)=0 v(x1.xl4.i3)={vdd} v(x1.xl4.i4)=0
.ic v(x1.xl5.i1)={vdd} v(x1.xl5.i2)=0 v(x1.xl5.i3)={vdd} v(x1.xl5.i4)=0
.ic v(x1.xl6.i1)={vdd} v(x1.xl6.i2)=0 v(x1.xl6.i3)={vdd} v(x1.xl6.i4)=0
.ic v(x1.xl7.i1)={vdd} v(x1.xl7.i2)=0 v(x1.xl7.i3)={vdd} v(x1.xl7.i4)=0
.ic v(x1.xl8.i1)={vdd} v(x1.xl8.i2)=0 v(x1.xl8.i3)={vdd} v(x1.xl8.i4)=0
.ic v(x1.xl9.i1)={vdd} v(x1.xl9.i2)=0 v(x1.xl9.i3)={vdd} v(x1.xl9.i4)=0
.ic v(x1.xl10.i1)={vdd} v(x1.xl10.i2)=0 v(x1.xl10.i3)={vdd} v(x1.xl10.i4)=0
.ic v(x1.xl11.i1)={vdd} v(x1.xl11.i2)=0 v(x1.xl11.i3)={vdd} v(x1.xl11.i4)=0
.ic v(x1.xl12.i1)={vdd} v(x1.xl12.i2)=0 v(x1.xl12.i3)={vdd} v(x1.xl12.i4)=0
.ic v(x1.xl13.i1)={vdd} v(x1.xl13.i2)=0 v(x1.xl13.i3)={vdd} v(x1.xl13.i4)=0
.ic v(x1.xl14.i1)={vdd} v(x1.xl14.i2)=0 v(x1.xl14.i3)={vdd} v(x1.xl14.i4)=0
.ic v(x1.xl15.i1)={vdd} v(x1.xl15.i2)=0 v(x1.xl15.i3)={vdd} v(x1.xl15.i4)=0
.ic v(x2.vddc)={vdd} v(x2.bl)={vdd} v(x2.blb)={vdd}
.ic v(x2.xcell.i1)={vdd} v(x2.xcell.i2)=0 v(x2.xcell.i3)={vdd} v(x2.xcell.i4)=0
.ic v(x2.xl1.i1)={vdd} v(x2.xl1.i2)=0 v(x2.xl1.i3)={vdd} v(x2.xl1.i4)=0
.ic v(x2.xl2.i1)={vdd} v(x2.xl2.i2)=0 v(x2.xl2.i3)={vdd} v(x2.xl2.i4)=0
.ic v(x2.xl3.i1)={vdd} v(x2.xl3.i2)=0 v(x2.xl3.i3)={vdd} v(x2.xl3.i4)=0
.ic v(x2.xl4.i1)={vdd} v(x2.xl4.i2)=0 v(x2.xl4.i3)={vdd} v(x2.xl4.i4)=0
.ic v(x2.xl5.i1)={vdd} v(x2.xl5.i2)=0 v(x2.xl5.i3)={vdd} v(x2.xl5.i4)=0
.ic v(x2.xl6.i1)={vdd} v(x2.xl6.i2)=0 v(x2.xl6.i3)={vdd} v(x2.xl6.i4)=0
.ic v(x2.xl7.i1)={vdd} v(x2.xl7.i2)=0 v(x2.xl7.i3)={vdd} v(x2.xl7.i4)=0
.ic v(x2.xl8.i1)={vdd} v(x2.xl8.i2)=0 v(x2.xl8.i3)={vdd} v(x2.xl8.i4)=0
.ic v(x2.xl9.i1)={vdd} v(x2.xl9.i2)=0 v(x2.xl9.i3)={vdd} v(x2.xl9.i4)=0
.ic v(x2.xl10.i1)={vdd} v(x2.xl10.i2)=0 v(x2.xl10.i3)={vdd} v(x2.xl10.i4)=0
.ic v(x2.xl11.i1)={vdd} v(x2.xl11.i2)=0 v(x2.xl11.i3)={vdd} v(x2.xl11.i4)=0
.ic v(x2.xl12.i1)={vdd} v(x2.xl12.i2)=0 v(x2.xl12.i3)={vdd} v(x2.xl12.i4)=0
.ic v(x2.xl13.i1)={vdd} v(x2.xl13.i2)=0 v(x2.xl13.i3)={vdd} v(x2.xl13.i4)=0
.ic v(x2.xl14.i1)={vdd} v(x2.xl14.i2)=0 v(x2.xl14.i3)={vdd} v(x2.xl14.i4)=0
.ic v(x2.xl15.i1)={vdd} v(x2.xl15.i2)=0 v(x2.xl15.i3)={vdd} v(x2.xl15.i4)=0
.ic v(x3.vddc)={vdd} v(x3.bl)={vdd} v(x3.blb)={vdd}
.ic v(x3.xcell.i1)={vdd} v(x3.xcell.i2)=0 v(x3.xcell.i3)={vdd} v(x3.xcell.i4)=0
.ic v(x3.xl1.i1)={vdd} v(x3.xl1.i2)=0 v(x3.xl1.i3)={vdd} v(x3.xl1.i4)=0
.ic v(x3.xl2.i1)={vdd} v(x3.xl2.i2)=0 v(x3.xl2.i3)={vdd} v(x3.xl2.i4)=0
.ic v(x3.xl3.i1)={vdd} v(x3.xl3.i2)=0 v(x3.xl3.i3)={vdd} v(x3.xl3.i4)=0
.ic v(x3.xl4.i1)={vdd} v(x3.xl4.i2)=0 v(x3.xl4.i3)={vdd} v(x3.xl4.i4)=0
.ic v(x3.xl5.i1)={vdd} v(x3.xl5.i2)=0 v(x3.xl5.i3)={vdd} v(x3.xl5.i4)=0
.ic v(x3.xl6.i1)={vdd} v(x3.xl6.i2)=0 v(x3.xl6.i3)={vdd} v(x3.xl6.i4)=0
.ic v(x3.xl7.i1)={vdd} v(x3.xl7.i2)=0 v(x3.xl7.i3)={vdd} v(x3.xl7.i4)=0
.ic v(x3.xl8.i1)={vdd} v(x3.xl8.i2)=0 v(x3.xl8.i3)={vdd} v(x3.xl8.i4)=0
.ic v(x3.xl9.i1)={vdd} v(x3.xl9.i2)=0 v(x3.xl9.i3)={vdd} v(x3.xl9.i4)=0
.ic v(x3.xl10.i1)={vdd} v(x3.xl10.i2)=0 v(x3.xl10.i3)={vdd} v(x3.xl10.i4)=0
.ic v(x3.xl11.i1)={vdd} v(x3.xl11.i2)=0 v(x3.xl11.i3)={vdd} v(x3.xl11.i4)=0
.ic v(x3.xl12.i1)={vdd} v(x3.xl12.i2)=0 v(x3.xl12.i3)={vdd} v(x3.xl12.i4)=0
.ic v(x3.xl13.i1)={vdd} v(x3.xl13.i2)=0 v(x3.xl13.i3)={vdd} v(x3.xl13.i4)=0
.ic v(x3.xl14.i1)={vdd} v(x3.xl14.i2)=0 v(x3.xl14.i3)={vdd} v(x3.xl14.i4)=0
.ic v(x3.xl15.i1)={vdd} v(x3.xl15.i2)=0 v(x3.xl15.i3)={vdd} v(x3.xl15.i4)=0
.ic v(x4.vddc)={vdd} v(x4.bl)={vdd} v(x4.blb)={vdd}
.ic v(x4.xcell.i1)=0 v(x4.xcell.i2)={vdd} v(x4.xcell.i3)=0 v(x4.xcell.i4)={vdd}
.ic v(x4.xl1.i1)=0 v(x4.xl1.i2)={vdd} v(x4.xl1.i3)=0 v(x4.xl1.i4)={vdd}
.ic v(x4.xl2.i1)=0 v(x4.xl2.i2)={vdd} v(x4.xl2.i3)=0 v(x4.xl2.i4)={vdd}
.ic v(x4.xl3.i1)=0 v(x4.xl3.i2)={vdd} v(x4.xl3.i3)=0 v(x4.xl3.i4)={vdd}
.ic v(x4.xl4.i1)=0 v(x4.xl4.i2)={vdd} v(x4.xl4.i3)=0 v(x4.xl4.i4)={vdd}
.ic v(x4.xl5.i1)=0 v(x4.xl5.i2)={vdd} v(x4.xl5.i3)=0 v(x4.xl5.i4)={vdd}
.ic v(x4.xl6.i1)=0 v(x4.xl6.i2)={vdd} v(x4.xl6.i3)=0 v(x4.xl6.i4)={vdd}
.ic v(x4.xl7.i1)=0 v(x4.xl7.i2)={vdd} v(x4.xl7.i3)=0 v(x4.xl7.i4)={vdd}
.ic v(x4.xl8.i1)=0 v(x4.xl8.i2)={vdd} v(x4.xl8.i3)=0 v(x4.xl8.i4)={vdd}
.ic v(x4.xl9.i1)=0 v(x4.xl9.i2)={vdd} v(x4.xl9.i3)=0 v(x4.xl9.i4)={vdd}
.ic v(x4.xl10.i1)=0 v(x4.xl10.i2)={vdd} v(x4.xl10.i3)=0 v(x4.xl10.i4)={vdd}
.ic v(x4.xl11.i1)=0 v(x4.xl11.i2)={vdd} v(x4.xl11.i3)=0 v(x4.xl11.i4)={vdd}
.ic v(x4.xl12.i1)=0 v(x4.xl12.i2)={vdd} v(x4.xl12.i3)=0 v(x4.xl12.i4)={vdd}
.ic v(x4.xl13.i1)=0 v(x4.xl13.i2)={vdd} v(x4.xl13.i3)=0 v(x4.xl13.i4)={vdd}
.ic v(x4.xl14.i1)=0 v(x4.xl14.i2)={vdd} v(x4.xl14.i3)=0 v(x4.xl14.i4)={vdd}
.ic v(x4.xl15.i1)=0 v(x4.xl15.i2)={vdd} v(x4.xl15.i3)=0 v(x4.xl15.i4)={vdd}
.ic v(x5.vddc)={vdd} v(x5.bl)={vdd} v(x5.blb)={vdd}
.ic v(x5.xcell.i1)=0 v(x5.xcell.i2)={vdd} v(x5.xcell.i3)=0 v(x5.xcell.i4)={vdd}
.ic v(x5.xl1.i1)=0 v(x5.xl1.i2)={vdd} v(x5.xl1.i3)=0 v(x5.xl1.i4)={vdd}
.ic v(x5.xl2.i1)=0 v(x5.xl2.i2)={vdd} v(x5.xl2.i3)=0 v(x5.xl2.i4)={vdd}
.ic v(x5.xl3.i1)=0 v(x5.xl3.i2)={vdd} v(x5.xl3.i3)=0 v(x5.xl3.i4)={vdd}
.ic v(x5.xl4.i1)=0 v(x5.xl4.i2)={vdd} v(x5.xl4.i3)=0 v(x5.xl4.i4)={vdd}
.ic v(x5.xl5.i1)=0 v(x5.xl5.i2)={vdd} v(x5.xl5.i3)=0 v(x5.xl5.i4)={vdd}
.ic v(x5.xl6.i1)=0 v(x5.xl6.i2)={vdd} v(x5.xl6.i3)=0 v(x5.xl6.i4)={vdd}
.ic v(x5.xl7.i1)=0 v(x5.xl7.i2)={vdd} v(x5.xl7.i3)=0 v(x5.xl7.i4)={vdd}
.ic v(x5.xl8.i1)=0 v(x5.xl8.i2)={vdd} v(x5.xl8.i3)=0 v(x5.xl8.i4)={vdd}
.ic v(x5.xl9.i1)=0 v(x5.xl9.i2)={vdd} v(x5.xl9.i3)=0 v(x5.xl9.i4)={vdd}
.ic v(x5.xl10.i1)=0 v(x5.xl10.i2)={vdd} v(x5.xl10.i3)=0 v(x5.xl10.i4)={vdd}
.ic v(x5.xl11.i1)=0 v(x5.xl11.i2)={vdd} v(x5.xl11.i3)=0 v(x5.xl11.i4)={vdd}
.ic v(x5.xl12.i1)=0 v(x5.xl12.i2)={vdd} v(x5.xl12.i3)=0 v(x5.xl12.i4)={vdd}
.ic v(x5.xl13.i1)=0 v(x5.xl13.i2)={vdd} v(x5.xl13.i3)=0 v(x5.xl13.i4)={vdd}
.ic v(x5.xl14.i1)=0 v(x5.xl14.i2)={vdd} v(x5.xl14.i3)=0 v(x5.xl14.i4)={vdd}
.ic v(x5.xl15.i1)=0 v(x5.xl15.i2)={vdd} v(x5.xl15.i3)=0 v(x5.xl15.i4)={vdd}
.ic v(x6.vddc)={vdd} v(x6.bl)={vdd} v(x6.blb)={vdd}
.ic v(x6.xcell.i1)=0 v(x6.xcell.i2)={vdd} v(x6.xcell.i3)=0 v(x6.xcell.i4)={vdd}
.ic v(x6.xl1.i1)=0 v(x6.xl1.i2)={vdd} v(x6.xl1.i3)=0 v(x6.xl1.i4)={vdd}
.ic v(x6.xl2.i1)=0 v(x6.xl2.i2)={vdd} v(x6.xl2.i3)=0 v(x6.xl2.i4)={vdd}
.ic v(x6.xl3.i1)=0 v(x6.xl3.i2)={vdd} v(x6.xl3.i3)=0 v(x6.xl3.i4)={vdd}
.ic v(x6.xl4.i1)=0 v(x6.xl4.i2)={vdd} v(x6.xl4.i3)=0 v(x6.xl4.i4)={vdd}
.ic v(x6.xl5.i1)=0 v(x6.xl5.i2)={vdd} v(x6.xl5.i3)=0 v(x6.xl5.i4)={vdd}
.ic v(x6.xl6.i1)=0 v(x6.xl6.i2)={vdd} v(x6.xl6.i3)=0 v(x6.xl6.i4)={vdd}
.ic v(x6.xl7.i1)=0 v(x6.xl7.i2)={vdd} v(x6.xl7.i3)=0 v(x6.xl7.i4)={vdd}
.ic v(x6.xl8.i1)=0 v(x6.xl8.i2)={vdd} v(x6.xl8.i3)=0 v(x6.xl8.i4)={vdd}
.ic v(x6.xl9.i1)=0 v(x6.xl9.i2)={vdd} v(x6.xl9.i3)=0 v(x6.xl9.i4)={vdd}
.ic v(x6.xl10.i1)=0 v(x6.xl10.i2)={vdd} v(x6.xl10.i3)=0 v(x6.xl10.i4)={vdd}
.ic v(x6.xl11.i1)=0 v(x6.xl11.i2)={vdd} v(x6.xl11.i3)=0 v(x6.xl11.i4)={vdd}
.ic v(x6.xl12.i1)=0 v(x6.xl12.i2)={vdd} v(x6.xl12.i3)=0 v(x6.xl12.i4)={vdd}
.ic v(x6.xl13.i1)=0 v(x6.xl13.i2)={vdd} v(x6.xl13.i3)=0 v(x6.xl13.i4)={vdd}
.ic v(x6.xl14.i1)=0 v(x6.xl14.i2)={vdd} v(x6.xl14.i3)=0 v(x6.xl14.i4)={vdd}
.ic v(x6.xl15.i1)=0 v(x6.xl15.i2)={vdd} v(x6.xl15.i3)=0 v(x6.xl15.i4)={vdd}
.ic v(x7.vddc)={vdd} v(x7.bl)={vdd} v(x7.blb)={vdd}
.ic v(x7.xcell.i1)=0 v(x7.xcell.i2)={vdd} v(x7.xcell.i3)=0 v(x7.xcell.i4)={vdd}
.ic v(x7.xl1.i1)=0 v(x7.xl1.i2)={vdd} v(x7.xl1.i3)=0 v(x7.xl1.i4)={vdd}
.ic v(x7.xl2.i1)=0 v(x7.xl2.i2)={vdd} v(x7.xl2.i3)=0 v(x7.xl2.i4)={vdd}
.ic v(x7.xl3.i1)=0 v(x7.xl3.i2)={vdd} v(x7.xl3.i3)=0 v(x7.xl3.i4)={vdd}
.ic v(x7.xl4.i1)=0 v(x7.xl4.i2)={vdd} v(x7.xl4.i3)=0 v(x7.xl4.i4)={vdd}
.ic v(x7.xl5.i1)=0 v(x7.xl5.i2)={vdd} v(x7.xl5.i3)=0 v(x7.xl5.i4)={vdd}
.ic v(x7.xl6.i1)=0 v(x7.xl6.i2)={vdd} v(x7.xl6.i3)=0 v(x7.xl6.i4)={vdd}
.ic v(x7.xl7.i1)=0 v(x7.xl7.i2)={vdd} v(x7.xl7.i3)=0 v(x7.xl7.i4)={vdd}
.ic v(x7.xl8.i1)=0 v(x7.xl8.i2)={vdd} v(x7.xl8.i3)=0 v(x7.xl8.i4)={vdd}
.ic v(x7.xl9.i1)=0 v(x7.xl9.i2)={vdd} v(x7.xl9.i3)=0 v(x7.xl9.i4)={vdd}
.ic v(x7.xl10.i1)=0 v(x7.xl10.i2)={vdd} v(x7.xl10.i3)=0 v(x7.xl10.i4)={vdd}
.ic v(x7.xl11.i1)=0 v(x7.xl11.i2)={vdd} v(x7.xl11.i3)=0 v(x7.xl11.i4)={vdd}
.ic v(x7.xl12.i1)=0 v(x7.xl12.i2)={vdd} v(x7.xl12.i3)=0 v(x7.xl12.i4)={vdd}
.ic v(x7.xl13.i1)=0 v(x7.xl13.i2)={vdd} v(x7.xl13.i3)=0 v(x7.xl13.i4)={vdd}
.ic v(x7.xl14.i1)=0 v(x7.xl14.i2)={vdd} v(x7.xl14.i3)=0 v(x7.xl14.i4)={vdd}
.ic v(x7.xl15.i1)=0 v(x7.xl15.i2)={vdd} v(x7.xl15.i3)=0 v(x7.xl15.i4)={vdd}
.ic v(x8.vddc)={vdd} v(x8.bl)={vdd} v(x8.blb)={vdd}
.ic v(x8.xcell.i1)={vdd} v(x8.xcell.i2)=0 v(x8.xcell.i3)={vdd} v(x8.xcell.i4)=0
.ic v(x8.xl1.i1)={vdd} v(x8.xl1.i2)=0 v(x8.xl1.i3)={vdd} v(x8.xl1.i4)=0
.ic v(x8.xl2.i1)={vdd} v(x8.xl2.i2)=0 v(x8.xl2.i3)={vdd} v(x8.xl2.i4)=0
.ic v(x8.xl3.i1)={vdd} v(x8.xl3.i2)=0 v(x8.xl3.i3)={vdd} v(x8.xl3.i4)=0
.ic v(x8.xl4.i1)={vdd} v(x8.xl4.i2)=0 v(x8.xl4.i3)={vdd} v(x8.xl4.i4)=0
.ic v(x8.xl5.i1)={vdd} v(x8.xl5.i2)=0 v(x8.xl5.i3)={vdd} v(x8.xl5.i4)=0
.ic v(x8.xl6.i1)={vdd} v(x8.xl6.i2)=0 v(x8.xl6.i3)={vdd} v(x8.xl6.i4)=0
.ic v(x8.xl7.i1)={vdd} v(x8.xl7.i2)=0 v(x8.xl7.i3)={vdd} v(x8.xl7.i4)=0
.ic v(x8.xl8.i1)={vdd} v(x8.xl8.i2)=0 v(x8.xl8.i3)={vdd} v(x8.xl8.i4)=0
.ic v(x8.xl9.i1)={vdd} v(x8.xl9.i2)=0 v(x8.xl9.i3)={vdd} v(x8.xl9.i4)=0
.ic v(x8.xl10.i1)={vdd} v(x8.xl10.i2)=0 v(x8.xl10.i3)={vdd} v(x8.xl10.i4)=0
.ic v(x8.xl11.i1)={vdd} v(x8.xl11.i2)=0 v(x8.xl11.i3)={vdd} v(x8.xl11.i4)=0
.ic v(x8.xl12.i1)={vdd} v(x8.xl12.i2)=0 v(x8.xl12.i3)={vdd} v(x8.xl12.i4)=0
.ic v(x8.xl13.i1)={vdd} v(x8.xl13.i2)=0 v(x8.xl13.i3)={vdd} v(x8.xl13.i4)=0
.ic v(x8.xl14.i1)={vdd} v(x8.xl14.i2)=0 v(x8.xl14.i3)={vdd} v(x8.xl14.i4)=0
.ic v(x8.xl15.i1)={vdd} v(x8.xl15.i2)=0 v(x8.xl15.i3)={vdd} v(x8.xl15.i4)=0
.ic v(x9.vddc)={vdd} v(x9.bl)={vdd} v(x9.blb)={vdd}
.ic v(x9.xcell.i1)={vdd} v(x9.xcell.i2)=0 v(x9.xcell.i3)={vdd} v(x9.xcell.i4)=0
.ic v(x9.xl1.i1)={vdd} v(x9.xl1.i2)=0 v(x9.xl1.i3)={vdd} v(x9.xl1.i4)=0
.ic v(x9.xl2.i1)={vdd} v(x9.xl2.i2)=0 v(x9.xl2.i3)={vdd} v(x9.xl2.i4)=0
.ic v(x9.xl3.i1)={vdd} v(x9.xl3.i2)=0 v(x9.xl3.i3)={vdd} v(x9.xl3.i4)=0
.ic v(x9.xl4.i1)={vdd} v(x9.xl4.i2)=0 v(x9.xl4.i3)={vdd} v(x9.xl4.i4)=0
.ic v(x9.xl5.i1)={vdd} v(x9.xl5.i2)=0 v(x9.xl5.i3)={vdd} v(x9.xl5.i4)=0
.ic v(x9.xl6.i1)={vdd} v(x9.xl6.i2)=0 v(x9.xl6.i3)={vdd} v(x9.xl6.i4)=0
.ic v(x9.xl7.i1)={vdd} v(x9.xl7.i2)=0 v(x9.xl7.i3)={vdd} v(x9.xl7.i4)=0
.ic v(x9.xl8.i1)={vdd} v(x9.xl8.i2)=0 v(x9.xl8.i3)={vdd} v(x9.xl8.i4)=0
.ic v(x9.xl9.i1)={vdd} v(x9.xl9.i2)=0 v(x9.xl9.i3)={vdd} v(x9.xl9.i4)=0
.ic v(x9.xl10.i1)={vdd} v(x9.xl10.i2)=0 v(x9.xl10.i3)={vdd} v(x9.xl10.i4)=0
.ic v(x9.xl11.i1)={vdd} v(x9.xl11.i2)=0 v(x9.xl11.i3)={vdd} v(x9.xl11.i4)=0
.ic v(x9.xl12.i1)={vdd} v(x9.xl12.i2)=0 v(x9.xl12.i3)={vdd} v(x9.xl12.i4)=0
.ic v(x9.xl13.i1)={vdd} v(x9.xl13.i2)=0 v(x9.xl13.i3)={vdd} v(x9.xl13.i4)=0
.ic v(x9.xl14.i1)={vdd} v(x9.xl14.i2)=0 v(x9.xl14.i3)={vdd} v(x9.xl14.i4)=0
.ic v(x9.xl15.i1)={vdd} v(x9.xl15.i2)=0 v(x9.xl15.i3)={vdd} v(x9.xl15.i4)=0
.ic v(x10.vddc)={vdd} v(x10.bl)={vdd} v(x10.blb)={vdd}
.ic v(x10.xcell.i1)=0 v(x10.xcell.i2)={vdd} v(x10.xcell.i3)=0 v(x10.xcell.i4)={vdd}
.ic v(x10.xl1.i1)=0 v(x10.xl1.i2)={vdd} v(x10.xl1.i3)=0 v(x10.xl1.i4)={vdd}
.ic v(x10.xl2.i1)=0 v(x10.xl2.i2)={vdd} v(x10.xl2.i3)=0 v(x10.xl2.i4)={vdd}
.ic v(x10.xl3.i1)=0 v(x10.xl3.i2)={vdd} v(x10.xl3.i3)=0 v(x10.xl3.i4)={vdd}
.ic v(x10.xl4.i1)=0 v(x10.xl4.i2)={vdd} v(x10.xl4.i3)=0 v(x10.xl4.i4)={vdd}
.ic v(x10.xl5.i1)=0 v(x10.xl5.i2)={vdd} v(x10.xl5.i3)=0 v(x10.xl5.i4)={vdd}
.ic v(x10.xl6.i1)=0 v(x10.xl6.i2)={vdd} v(x10.xl6.i3)=0 v(x10.xl6.i4)={vdd}
.ic v(x10.xl7.i1)=0 v(x10.xl7.i2)={vdd} v(x10.xl7.i3)=0 v(x10.xl7.i4)={vdd}
.ic v(x10.xl8.i1)=0 v(x10.xl8.i2)={vdd} v(x10.xl8.i3)=0 v(x10.xl8.i4)={vdd}
.ic v(x10.xl9.i1)=0 v(x10.xl9.i2)={vdd} v(x10.xl9.i3)=0 v(x10.xl9.i4)={vdd}
.ic v(x10.xl10.i1)=0 v(x10.xl10.i2)={vdd} v(x10.xl10.i3)=0 v(x10.xl10.i4)={vdd}
.ic v(x10.xl11.i1)=0 v(x10.xl11.i2)={vdd} v(x10.xl11.i3)=0 v(x10.xl11.i4)={vdd}
.ic v(x10.xl12.i1)=0 v(x10.xl12.i2)={vdd} v(x10.xl12.i3)=0 v(x10.xl12.i4)={vdd}
.ic v(x10.xl13.i1)=0 v(x10.xl13.i2)={vdd} v(x10.xl13.i3)=0 v(x10.xl13.i4)={vdd}
.ic v(x10.xl14.i1)=0 v(x10.xl14.i2)={vdd} v(x10.xl14.i3)=0 v(x10.xl14.i4)={vdd}
.ic v(x10.xl15.i1)=0 v(x10.xl15.i2)={vdd} v(x10.xl15.i3)=0 v(x10.xl15.i4)={vdd}
.ic v(x11.vddc)={vdd} v(x11.bl)={vdd} v(x11.blb)={vdd}
.ic v(x11.xcell.i1)=0 v(x11.xcell.i2)={vdd} v(x11.xcell.i3)=0 v(x11.xcell.i4)={vdd}
.ic v(x11.xl1.i1)=0 v(x11.xl1.i2)={vdd} v(x11.xl1.i3)=0 v(x11.xl1.i4)={vdd}
.ic v(x11.xl2.i1)=0 v(x11.xl2.i2)={vdd} v(x11.xl2.i3)=0 v(x11.xl2.i4)={vdd}
.ic v(x11.xl3.i1)=0 v(x11.xl3.i2)={vdd} v(x11.xl3.i3)=0 v(x11.xl3.i4)={vdd}
.ic v(x11.xl4.i1)=0 v(x11.xl4.i2)={vdd} v(x11.xl4.i3)=0 v(x11.xl4.i4)={vdd}
.ic v(x11.xl5.i1)=0 v(x11.xl5.i2)={vdd} v(x11.xl5.i3)=0 v(x11.xl5.i4)={vdd}
.ic v(x11.xl6.i1)=0 v(x11.xl6.i2)={vdd} v(x11.xl6.i3)=0 v(x11.xl6.i4)={vdd}
.ic v(x11.xl7.i1)=0 v(x11.xl7.i2)={vdd} v(x11.xl7.i3)=0 v(x11.xl7.i4)={vdd}
.ic v(x11.xl8.i1)=0 v(x11.xl8.i2)={vdd} v(x11.xl8.i3)=0 v(x11.xl8.i4)={vdd}
.ic v(x11.xl9.i1)=0 v(x11.xl9.i2)={vdd} v(x11.xl9.i3)=0 v(x11.xl9.i4)={vdd}
.ic v(x11.xl10.i1)=0 v(x11.xl10.i2)={vdd} v(x11.xl10.i3)=0 v(x11.xl10.i4)={vdd}
.ic v(x11.xl11.i1)=0 v(x11.xl11.i2)={vdd} v(x11.xl11.i3)=0 v(x11.xl11.i4)={vdd}
.ic v(x11.xl12.i1)=0 v(x11.xl12.i2)={vdd} v(x11.xl12.i3)=0 v(x11.xl12.i4)={vdd}
.ic v(x11.xl13.i1)=0 v(x11.xl13.i2)={vdd} v(x11.xl13.i3)=0 v(x11.xl13.i4)={vdd}
.ic v(x11.xl14.i1)=0 v(x11.xl14.i2)={vdd} v(x11.xl14.i3)=0 v(x11.xl14.i4)={vdd}
.ic v(x11.xl15.i1)=0 v(x11.xl15.i2)={vdd} v(x11.xl15.i3)=0 v(x11.xl15.i4)={vdd}

.option method=gear reltol=1e-4 trtol=1 klu
.control
save v(VDD) v(x0.xcell.i1) v(x0.xl1.i1) v(x0.xcell.i2) v(x0.xcell.i3) v(x0.xcell.i4) v(x1.xcell.i1) v(x1.xl1.i1) v(x1.xcell.i2) v(x1.xcell.i3) v(x1.xcell.i4) v(x2.xcell.i1) v(x2.xl1.i1) v(x2.xcell.i2) v(x2.xcell.i3) v(x2.xcell.i4) v(x3.xcell.i1) v(x3.xl1.i1) v(x3.xcell.i2) v(x3.xcell.i3) v(x3.xcell.i4) v(x4.xcell.i1) v(x4.xl1.i1) v(x4.xcell.i2) v(x4.xcell.i3) v(x4.xcell.i4) v(x5.xcell.i1) v(x5.xl1.i1) v(x5.xcell.i2) v(x5.xcell.i3) v(x5.xcell.i4) v(x6.xcell.i1) v(x6.xl1.i1) v(x6.xcell.i2) v(x6.xcell.i3) v(x6.xcell.i4) v(x7.xcell.i1) v(x7.xl1.i1) v(x7.xcell.i2) v(x7.xcell.i3) v(x7.xcell.i4) v(x8.xcell.i1) v(x8.xl1.i1) v(x8.xcell.i2) v(x8.xcell.i3) v(x8.xcell.i4) v(x9.xcell.i1) v(x9.xl1.i1) v(x9.xcell.i2) v(x9.xcell.i3) v(x9.xcell.i4) v(x10.xcell.i1) v(x10.xl1.i1) v(x10.xcell.i2) v(x10.xcell.i3) v(x10.xcell.i4) v(x11.xcell.i1) v(x11.xl1.i1) v(x11.xcell.i2) v(x11.xcell.i3) v(x11.xcell.i4)
tran 1p 5.2n 0 50p uic
let supply = v(VDD)[length(v(VDD))-1]
let tstrike = 3n

* RECOVERY PER CASE
* A case is out of band while any node of the struck cell is more than 10% of VDD from its stored
* level. Its recovery time is the last time it was out of band, and it is lost when it is still out
* at the end, 20 ns after the strike (one access period), or when a neighbour on the rail has
* lost its state.
let snu_worst = 0
let dnu_worst = 0
let dnu_count = 0
let dnu18_count = 0
let other_count = 0
let out = abs(v(x0.xcell.i1) - 1*supply) gt 0.1*supply
let out = out or (abs(v(x0.xcell.i2) - 0*supply) gt 0.1*supply)
let out = out or (abs(v(x0.xcell.i3) - 1*supply) gt 0.1*supply)
let out = out or (abs(v(x0.xcell.i4) - 0*supply) gt 0.1*supply)
let neighbour = abs(v(x0.xl1.i1) - 1*supply) gt 0.1*supply
let before = vecmax((out or neighbour)*(time gt tstrike-0.5n)*(time lt tstrike))
let lost = out[length(out)-1] or neighbour[length(out)-1]
let recovery = vecmax(out*time) - tstrike
if recovery < 0
  let recovery = 0
end
if before > 0
  echo case 0 was not in its stored state before the strike
  let lost = 1
  let recovery = 20n
end
let recovery_ps = recovery*1e12
let recovery_0 = recovery
echo case 0 single stored 1 recovery_ps $&recovery_ps lost $&lost
let snu_worst = max(snu_worst, recovery)
let out = abs(v(x1.xcell.i1) - 1*supply) gt 0.1*supply
let out = out or (abs(v(x1.xcell.i2) - 0*supply) gt 0.1*supply)
let out = out or (abs(v(x1.xcell.i3) - 1*supply) gt 0.1*supply)
let out = out or (abs(v(x1.xcell.i4) - 0*supply) gt 0.1*supply)
let neighbour = abs(v(x1.xl1.i1) - 1*supply) gt 0.1*supply
let before = vecmax((out or neighbour)*(time gt tstrike-0.5n)*(time lt tstrike))
let lost = out[length(out)-1] or neighbour[length(out)-1]
let recovery = vecmax(out*time) - tstrike
if recovery < 0
  let recovery = 0
end
if before > 0
  echo case 1 was not in its stored state before the strike
  let lost = 1
  let recovery = 20n
end
let recovery_ps = recovery*1e12
let recovery_1 = recovery
echo case 1 single stored 1 recovery_ps $&recovery_ps lost $&lost
let snu_worst = max(snu_worst, recovery)
let out = abs(v(x2.xcell.i1) - 1*supply) gt 0.1*supply
let out = out or (abs(v(x2.xcell.i2) - 0*supply) gt 0.1*supply)
let out = out or (abs(v(x2.xcell.i3) - 1*supply) gt 0.1*supply)
let out = out or (abs(v(x2.xcell.i4) - 0*supply) gt 0.1*supply)
let neighbour = abs(v(x2.xl1.i1) - 1*supply) gt 0.1*supply
let before = vecmax((out or neighbour)*(time gt tstrike-0.5n)*(time lt tstrike))
let lost = out[length(out)-1] or neighbour[length(out)-1]
let recovery = vecmax(out*time) - tstrike
if recovery < 0
  let recovery = 0
end
if before > 0
  echo case 2 was not in its stored state before the strike
  let lost = 1
  let recovery = 20n
end
let recovery_ps = recovery*1e12
let recovery_2 = recovery
echo case 2 single stored 1 recovery_ps $&recovery_ps lost $&lost
let snu_worst = max(snu_worst, recovery)
let out = abs(v(x3.xcell.i1) - 1*supply) gt 0.1*supply
let out = out or (abs(v(x3.xcell.i2) - 0*supply) gt 0.1*supply)
let out = out or (abs(v(x3.xcell.i3) - 1*supply) gt 0.1*supply)
let out = out or (abs(v(x3.xcell.i4) - 0*supply) gt 0.1*supply)
let neighbour = abs(v(x3.xl1.i1) - 1*supply) gt 0.1*supply
let before = vecmax((out or neighbour)*(time gt tstrike-0.5n)*(time lt tstrike))
let lost = out[length(out)-1] or neighbour[length(out)-1]
let recovery = vecmax(out*time) - tstrike
if recovery < 0
  let recovery = 0
end
if before > 0
  echo case 3 was not in its stored state before the strike
  let lost = 1
  let recovery = 20n
end
let recovery_ps = recovery*1e12
let recovery_3 = recovery
echo case 3 single stored 1 recovery_ps $&recovery_ps lost $&lost
let snu_worst = max(snu_worst, recovery)
let out = abs(v(x4.xcell.i1) - 0*supply) gt 0.1*supply
let out = out or (abs(v(x4.xcell.i2) - 1*supply) gt 0.1*supply)
let out = out or (abs(v(x4.xcell.i3) - 0*supply) gt 0.1*supply)
let out = out or (abs(v(x4.xcell.i4) - 1*supply) gt 0.1*supply)
let neighbour = abs(v(x4.xl1.i1) - 0*supply) gt 0.1*supply
let before = vecmax((out or neighbour)*(time gt tstrike-0.5n)*(time lt tstrike))
let lost = out[length(out)-1] or neighbour[length(out)-1]
let recovery = vecmax(out*time) - tstrike
if recovery < 0
  let recovery = 0
end
if before > 0
  echo case 4 was not in its stored state before the strike
  let lost = 1
  let recovery = 20n
end
let recovery_ps = recovery*1e12
let recovery_4 = recovery
echo case 4 single stored 0 recovery_ps $&recovery_ps lost $&lost
let snu_worst = max(snu_worst, recovery)
let out = abs(v(x5.xcell.i1) - 0*supply) gt 0.1*supply
let out = out or (abs(v(x5.xcell.i2) - 1*supply) gt 0.1*supply)
let out = out or (abs(v(x5.xcell.i3) - 0*supply) gt 0.1*supply)
let out = out or (abs(v(x5.xcell.i4) - 1*supply) gt 0.1*supply)
let neighbour = abs(v(x5.xl1.i1) - 0*supply) gt 0.1*supply
let before = vecmax((out or neighbour)*(time gt tstrike-0.5n)*(time lt tstrike))
let lost = out[length(out)-1] or neighbour[length(out)-1]
let recovery = vecmax(out*time) - tstrike
if recovery < 0
  let recovery = 0
end
if before > 0
  echo case 5 was not in its stored state before the strike
  let lost = 1
  let recovery = 20n
end
let recovery_ps = recovery*1e12
let recovery_5 = recovery
echo case 5 single stored 0 recovery_ps $&recovery_ps lost $&lost
let snu_worst = max(snu_worst, recovery)
let out = abs(v(x6.xcell.i1) - 0*supply) gt 0.1*supply
let out = out or (abs(v(x6.xcell.i2) - 1*supply) gt 0.1*supply)
let out = out or (abs(v(x6.xcell.i3) - 0*supply) gt 0.1*supply)
let out = out or (abs(v(x6.xcell.i4) - 1*supply) gt 0.1*supply)
let neighbour = abs(v(x6.xl1.i1) - 0*supply) gt 0.1*supply
let before = vecmax((out or neighbour)*(time gt tstrike-0.5n)*(time lt tstrike))
let lost = out[length(out)-1] or neighbour[length(out)-1]
let recovery = vecmax(out*time) - tstrike
if recovery < 0
  let recovery = 0
end
if before > 0
  echo case 6 was not in its stored state before the strike
  let lost = 1
  let recovery = 20n
end
let recovery_ps = recovery*1e12
let recovery_6 = recovery
echo case 6 single stored 0 recovery_ps $&recovery_ps lost $&lost
let snu_worst = max(snu_worst, recovery)
let out = abs(v(x7.xcell.i1) - 0*supply) gt 0.1*supply
let out = out or (abs(v(x7.xcell.i2) - 1*supply) gt 0.1*supply)
let out = out or (abs(v(x7.xcell.i3) - 0*supply) gt 0.1*supply)
let out = out or (abs(v(x7.xcell.i4) - 1*supply) gt 0.1*supply)
let neighbour = abs(v(x7.xl1.i1) - 0*supply) gt 0.1*supply
let before = vecmax((out or neighbour)*(time gt tstrike-0.5n)*(time lt tstrike))
let lost = out[length(out)-1] or neighbour[length(out)-1]
let recovery = vecmax(out*time) - tstrike
if recovery < 0
  let recovery = 0
end
if before > 0
  echo case 7 was not in its stored state before the strike
  let lost = 1
  let recovery = 20n
end
let recovery_ps = recovery*1e12
let recovery_7 = recovery
echo case 7 single stored 0 recovery_ps $&recovery_ps lost $&lost
let snu_worst = max(snu_worst, recovery)
let out = abs(v(x8.xcell.i1) - 1*supply) gt 0.1*supply
let out = out or (abs(v(x8.xcell.i2) - 0*supply) gt 0.1*supply)
let out = out or (abs(v(x8.xcell.i3) - 1*supply) gt 0.1*supply)
let out = out or (abs(v(x8.xcell.i4) - 0*supply) gt 0.1*supply)
let neighbour = abs(v(x8.xl1.i1) - 1*supply) gt 0.1*supply
let before = vecmax((out or neighbour)*(time gt tstrike-0.5n)*(time lt tstrike))
let lost = out[length(out)-1] or neighbour[length(out)-1]
let recovery = vecmax(out*time) - tstrike
if recovery < 0
  let recovery = 0
end
if before > 0
  echo case 8 was not in its stored state before the strike
  let lost = 1
  let recovery = 20n
end
let recovery_ps = recovery*1e12
let recovery_8 = recovery
echo case 8 protected stored 1 recovery_ps $&recovery_ps lost $&lost
let dnu_count = dnu_count + lost
let dnu_worst = max(dnu_worst, recovery)
let out = abs(v(x9.xcell.i1) - 1*supply) gt 0.1*supply
let out = out or (abs(v(x9.xcell.i2) - 0*supply) gt 0.1*supply)
let out = out or (abs(v(x9.xcell.i3) - 1*supply) gt 0.1*supply)
let out = out or (abs(v(x9.xcell.i4) - 0*supply) gt 0.1*supply)
let neighbour = abs(v(x9.xl1.i1) - 1*supply) gt 0.1*supply
let before = vecmax((out or neighbour)*(time gt tstrike-0.5n)*(time lt tstrike))
let lost = out[length(out)-1] or neighbour[length(out)-1]
let recovery = vecmax(out*time) - tstrike
if recovery < 0
  let recovery = 0
end
if before > 0
  echo case 9 was not in its stored state before the strike
  let lost = 1
  let recovery = 20n
end
let recovery_ps = recovery*1e12
let recovery_9 = recovery
echo case 9 protected stored 1 recovery_ps $&recovery_ps lost $&lost
let dnu_count = dnu_count + lost
let dnu_worst = max(dnu_worst, recovery)
let out = abs(v(x10.xcell.i1) - 0*supply) gt 0.1*supply
let out = out or (abs(v(x10.xcell.i2) - 1*supply) gt 0.1*supply)
let out = out or (abs(v(x10.xcell.i3) - 0*supply) gt 0.1*supply)
let out = out or (abs(v(x10.xcell.i4) - 1*supply) gt 0.1*supply)
let neighbour = abs(v(x10.xl1.i1) - 0*supply) gt 0.1*supply
let before = vecmax((out or neighbour)*(time gt tstrike-0.5n)*(time lt tstrike))
let lost = out[length(out)-1] or neighbour[length(out)-1]
let recovery = vecmax(out*time) - tstrike
if recovery < 0
  let recovery = 0
end
if before > 0
  echo case 10 was not in its stored state before the strike
  let lost = 1
  let recovery = 20n
end
let recovery_ps = recovery*1e12
let recovery_10 = recovery
echo case 10 protected stored 0 recovery_ps $&recovery_ps lost $&lost
let dnu_count = dnu_count + lost
let dnu_worst = max(dnu_worst, recovery)
let out = abs(v(x11.xcell.i1) - 0*supply) gt 0.1*supply
let out = out or (abs(v(x11.xcell.i2) - 1*supply) gt 0.1*supply)
let out = out or (abs(v(x11.xcell.i3) - 0*supply) gt 0.1*supply)
let out = out or (abs(v(x11.xcell.i4) - 1*supply) gt 0.1*supply)
let neighbour = abs(v(x11.xl1.i1) - 0*supply) gt 0.1*supply
let before = vecmax((out or neighbour)*(time gt tstrike-0.5n)*(time lt tstrike))
let lost = out[length(out)-1] or neighbour[length(out)-1]
let recovery = vecmax(out*time) - tstrike
if recovery < 0
  let recovery = 0
end
if before > 0
  echo case 11 was not in its stored state before the strike
  let lost = 1
  let recovery = 20n
end
let recovery_ps = recovery*1e12
let recovery_11 = recovery
echo case 11 protected stored 0 recovery_ps $&recovery_ps lost $&lost
let dnu_count = dnu_count + lost
let dnu_worst = max(dnu_worst, recovery)

* A case still out of band 2 ns after its strike counts, whether or not it would recover later.
let late_cases = 0
let late_cases = late_cases + (recovery_0 gt 2n)
let late_cases = late_cases + (recovery_1 gt 2n)
let late_cases = late_cases + (recovery_2 gt 2n)
let late_cases = late_cases + (recovery_3 gt 2n)
let late_cases = late_cases + (recovery_4 gt 2n)
let late_cases = late_cases + (recovery_5 gt 2n)
let late_cases = late_cases + (recovery_6 gt 2n)
let late_cases = late_cases + (recovery_7 gt 2n)
let late_cases = late_cases + (recovery_8 gt 2n)
let late_cases = late_cases + (recovery_9 gt 2n)
let late_cases = late_cases + (recovery_10 gt 2n)
let late_cases = late_cases + (recovery_11 gt 2n)
let worst = 0
let worst = max(worst, recovery_0)
let worst = max(worst, recovery_1)
let worst = max(worst, recovery_2)
let worst = max(worst, recovery_3)
let worst = max(worst, recovery_4)
let worst = max(worst, recovery_5)
let worst = max(worst, recovery_6)
let worst = max(worst, recovery_7)
let worst = max(worst, recovery_8)
let worst = max(worst, recovery_9)
let worst = max(worst, recovery_10)
let worst = max(worst, recovery_11)
let worst_ns = worst*1e9
print late_cases worst_ns
.endc
.end

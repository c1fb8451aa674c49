.subckt bitcol BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS

* CELLS
* Row 0 sits next to the periphery, row 15 at the far end of the bitline.
XC0 BL BLB WL0 VDD VSS rhbd10t
XC1 BL BLB WL1 VDD VSS rhbd10t
XC2 BL BLB WL2 VDD VSS rhbd10t
XC3 BL BLB WL3 VDD VSS rhbd10t
XC4 BL BLB WL4 VDD VSS rhbd10t
XC5 BL BLB WL5 VDD VSS rhbd10t
XC6 BL BLB WL6 VDD VSS rhbd10t
XC7 BL BLB WL7 VDD VSS rhbd10t
XC8 BL BLB WL8 VDD VSS rhbd10t
XC9 BL BLB WL9 VDD VSS rhbd10t
XC10 BL BLB WL10 VDD VSS rhbd10t
XC11 BL BLB WL11 VDD VSS rhbd10t
XC12 BL BLB WL12 VDD VSS rhbd10t
XC13 BL BLB WL13 VDD VSS rhbd10t
XC14 BL BLB WL14 VDD VSS rhbd10t
XC15 BL BLB WL15 VDD VSS rhbd10t

* WIRE LOADS
* 5 um of bitline per cell pitch and the 6 um wordline segment across the cell, at 0.2 fF/um
XCBL BL VSS cparasitic c=16f
XCBLB BLB VSS cparasitic c=16f
XCWL0 WL0 VSS cparasitic c=1.2f
XCWL1 WL1 VSS cparasitic c=1.2f
XCWL2 WL2 VSS cparasitic c=1.2f
XCWL3 WL3 VSS cparasitic c=1.2f
XCWL4 WL4 VSS cparasitic c=1.2f
XCWL5 WL5 VSS cparasitic c=1.2f
XCWL6 WL6 VSS cparasitic c=1.2f
XCWL7 WL7 VSS cparasitic c=1.2f
XCWL8 WL8 VSS cparasitic c=1.2f
XCWL9 WL9 VSS cparasitic c=1.2f
XCWL10 WL10 VSS cparasitic c=1.2f
XCWL11 WL11 VSS cparasitic c=1.2f
XCWL12 WL12 VSS cparasitic c=1.2f
XCWL13 WL13 VSS cparasitic c=1.2f
XCWL14 WL14 VSS cparasitic c=1.2f
XCWL15 WL15 VSS cparasitic c=1.2f
.ends bitcol

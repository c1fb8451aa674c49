.subckt bitcol BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15 VDD VSS

* CELLS
* Row 0 sits next to the periphery, row 15 at the far end of the bitline.
XC0 BL BLB WL0 VDDC0 VDD VSS rhbd10t
XC1 BL BLB WL1 VDDC1 VDD VSS rhbd10t
XC2 BL BLB WL2 VDDC2 VDD VSS rhbd10t
XC3 BL BLB WL3 VDDC3 VDD VSS rhbd10t
XC4 BL BLB WL4 VDDC4 VDD VSS rhbd10t
XC5 BL BLB WL5 VDDC5 VDD VSS rhbd10t
XC6 BL BLB WL6 VDDC6 VDD VSS rhbd10t
XC7 BL BLB WL7 VDDC7 VDD VSS rhbd10t
XC8 BL BLB WL8 VDDC8 VDD VSS rhbd10t
XC9 BL BLB WL9 VDDC9 VDD VSS rhbd10t
XC10 BL BLB WL10 VDDC10 VDD VSS rhbd10t
XC11 BL BLB WL11 VDDC11 VDD VSS rhbd10t
XC12 BL BLB WL12 VDDC12 VDD VSS rhbd10t
XC13 BL BLB WL13 VDDC13 VDD VSS rhbd10t
XC14 BL BLB WL14 VDDC14 VDD VSS rhbd10t
XC15 BL BLB WL15 VDDC15 VDD VSS rhbd10t

.ends bitcol

read of row 15 on the drawn bit column, every other row holding the opposite data
VDD VDD 0 {vdd}
VDRV VDRV 0 {vdd}

* WORDLINE DRIVE
VWL WL_SRC 0 pwl(0 0 1n 0 1.05n {vdd})
RWL WL_SRC WL_IN 100
XBWL WL15 WL_IN VDRV 0 sg13g2_buf_4

* COLUMN
* Unselected wordlines sit at VSS and every row rail at VDD, as the row headers hold them in a read.
XCOL BL BLB 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 WL15
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD 0 bitcol

* ROW LOAD
* The other 15 cells of row 15, on bitlines held at VDD.
XROW1 VDD VDD WL15 VDD VDD 0 rhbd10t
XROW2 VDD VDD WL15 VDD VDD 0 rhbd10t
XROW3 VDD VDD WL15 VDD VDD 0 rhbd10t
XROW4 VDD VDD WL15 VDD VDD 0 rhbd10t
XROW5 VDD VDD WL15 VDD VDD 0 rhbd10t
XROW6 VDD VDD WL15 VDD VDD 0 rhbd10t
XROW7 VDD VDD WL15 VDD VDD 0 rhbd10t
XROW8 VDD VDD WL15 VDD VDD 0 rhbd10t
XROW9 VDD VDD WL15 VDD VDD 0 rhbd10t
XROW10 VDD VDD WL15 VDD VDD 0 rhbd10t
XROW11 VDD VDD WL15 VDD VDD 0 rhbd10t
XROW12 VDD VDD WL15 VDD VDD 0 rhbd10t
XROW13 VDD VDD WL15 VDD VDD 0 rhbd10t
XROW14 VDD VDD WL15 VDD VDD 0 rhbd10t
XROW15 VDD VDD WL15 VDD VDD 0 rhbd10t

* STORED DATA
* Row 15 stores 1 (I1 = I3 = 1), so BL falls. Rows 0 to 14 store 0 and leak BLB, the line that must stay high.
.ic v(BL)={vdd} v(BLB)={vdd}
.ic v(xcol.xc15.i1)={vdd} v(xcol.xc15.i2)=0 v(xcol.xc15.i3)={vdd} v(xcol.xc15.i4)=0
.ic v(xcol.xc0.i1)=0 v(xcol.xc0.i2)={vdd} v(xcol.xc0.i3)=0 v(xcol.xc0.i4)={vdd}
.ic v(xcol.xc1.i1)=0 v(xcol.xc1.i2)={vdd} v(xcol.xc1.i3)=0 v(xcol.xc1.i4)={vdd}
.ic v(xcol.xc2.i1)=0 v(xcol.xc2.i2)={vdd} v(xcol.xc2.i3)=0 v(xcol.xc2.i4)={vdd}
.ic v(xcol.xc3.i1)=0 v(xcol.xc3.i2)={vdd} v(xcol.xc3.i3)=0 v(xcol.xc3.i4)={vdd}
.ic v(xcol.xc4.i1)=0 v(xcol.xc4.i2)={vdd} v(xcol.xc4.i3)=0 v(xcol.xc4.i4)={vdd}
.ic v(xcol.xc5.i1)=0 v(xcol.xc5.i2)={vdd} v(xcol.xc5.i3)=0 v(xcol.xc5.i4)={vdd}
.ic v(xcol.xc6.i1)=0 v(xcol.xc6.i2)={vdd} v(xcol.xc6.i3)=0 v(xcol.xc6.i4)={vdd}
.ic v(xcol.xc7.i1)=0 v(xcol.xc7.i2)={vdd} v(xcol.xc7.i3)=0 v(xcol.xc7.i4)={vdd}
.ic v(xcol.xc8.i1)=0 v(xcol.xc8.i2)={vdd} v(xcol.xc8.i3)=0 v(xcol.xc8.i4)={vdd}
.ic v(xcol.xc9.i1)=0 v(xcol.xc9.i2)={vdd} v(xcol.xc9.i3)=0 v(xcol.xc9.i4)={vdd}
.ic v(xcol.xc10.i1)=0 v(xcol.xc10.i2)={vdd} v(xcol.xc10.i3)=0 v(xcol.xc10.i4)={vdd}
.ic v(xcol.xc11.i1)=0 v(xcol.xc11.i2)={vdd} v(xcol.xc11.i3)=0 v(xcol.xc11.i4)={vdd}
.ic v(xcol.xc12.i1)=0 v(xcol.xc12.i2)={vdd} v(xcol.xc12.i3)=0 v(xcol.xc12.i4)={vdd}
.ic v(xcol.xc13.i1)=0 v(xcol.xc13.i2)={vdd} v(xcol.xc13.i3)=0 v(xcol.xc13.i4)={vdd}
.ic v(xcol.xc14.i1)=0 v(xcol.xc14.i2)={vdd} v(xcol.xc14.i3)=0 v(xcol.xc14.i4)={vdd}
.ic v(xrow1.i1)=0 v(xrow1.i2)={vdd} v(xrow1.i3)=0 v(xrow1.i4)={vdd}
.ic v(xrow2.i1)=0 v(xrow2.i2)={vdd} v(xrow2.i3)=0 v(xrow2.i4)={vdd}
.ic v(xrow3.i1)=0 v(xrow3.i2)={vdd} v(xrow3.i3)=0 v(xrow3.i4)={vdd}
.ic v(xrow4.i1)=0 v(xrow4.i2)={vdd} v(xrow4.i3)=0 v(xrow4.i4)={vdd}
.ic v(xrow5.i1)=0 v(xrow5.i2)={vdd} v(xrow5.i3)=0 v(xrow5.i4)={vdd}
.ic v(xrow6.i1)=0 v(xrow6.i2)={vdd} v(xrow6.i3)=0 v(xrow6.i4)={vdd}
.ic v(xrow7.i1)=0 v(xrow7.i2)={vdd} v(xrow7.i3)=0 v(xrow7.i4)={vdd}
.ic v(xrow8.i1)=0 v(xrow8.i2)={vdd} v(xrow8.i3)=0 v(xrow8.i4)={vdd}
.ic v(xrow9.i1)=0 v(xrow9.i2)={vdd} v(xrow9.i3)=0 v(xrow9.i4)={vdd}
.ic v(xrow10.i1)=0 v(xrow10.i2)={vdd} v(xrow10.i3)=0 v(xrow10.i4)={vdd}
.ic v(xrow11.i1)=0 v(xrow11.i2)={vdd} v(xrow11.i3)=0 v(xrow11.i4)={vdd}
.ic v(xrow12.i1)=0 v(xrow12.i2)={vdd} v(xrow12.i3)=0 v(xrow12.i4)={vdd}
.ic v(xrow13.i1)=0 v(xrow13.i2)={vdd} v(xrow13.i3)=0 v(xrow13.i4)={vdd}
.ic v(xrow14.i1)=0 v(xrow14.i2)={vdd} v(xrow14.i3)=0 v(xrow14.i4)={vdd}
.ic v(xrow15.i1)=0 v(xrow15.i2)={vdd} v(xrow15.i3)=0 v(xrow15.i4)={vdd}

.control
save v(VDD) v(WL15) v(BL) v(BLB) v(xcol.xc15.i1) v(xcol.xc15.i4) v(xcol.xc0.i1)
tran 2p 3n 0 5p
let supply = v(VDD)[0]
let half = 0.5*supply
let split = v(BLB) - v(BL)
meas tran wl_half when v(WL15)=$&half rise=1
let read_at = wl_half + 1.5e-9
meas tran split_end find split at=$&read_at
meas tran blb_end find v(BLB) at=$&read_at
meas tran i1_end find v(xcol.xc15.i1) at=$&read_at
let split_mv = 1000*split_end
let blb_drop_mv = 1000*(supply - blb_end)
let cell_kept = i1_end/supply
print split_mv blb_drop_mv cell_kept
.endc
.end

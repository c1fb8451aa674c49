read of row 15 on the drawn bit-cell array, columns alternating 1 and 0, every other row holding the opposite data
VDD VDD 0 {vdd}
VDRV VDRV 0 {vdd}

* PRECHARGE
* The bitlines are released 0.1 ns before the wordline starts to rise.
VPRE PRE_SRC 0 pwl(0 0 0.3n 0 0.35n {vdd})
XBPRE PRE_B PRE_SRC VDRV 0 sg13g2_buf_4
XPBL0 BL0 PRE_B VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPBLB0 BLB0 PRE_B VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPBL1 BL1 PRE_B VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPBLB1 BLB1 PRE_B VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPBL2 BL2 PRE_B VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPBLB2 BLB2 PRE_B VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPBL3 BL3 PRE_B VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPBLB3 BLB3 PRE_B VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPBL4 BL4 PRE_B VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPBLB4 BLB4 PRE_B VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPBL5 BL5 PRE_B VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPBLB5 BLB5 PRE_B VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPBL6 BL6 PRE_B VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPBLB6 BLB6 PRE_B VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPBL7 BL7 PRE_B VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPBLB7 BLB7 PRE_B VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPBL8 BL8 PRE_B VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPBLB8 BLB8 PRE_B VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPBL9 BL9 PRE_B VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPBLB9 BLB9 PRE_B VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPBL10 BL10 PRE_B VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPBLB10 BLB10 PRE_B VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPBL11 BL11 PRE_B VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPBLB11 BLB11 PRE_B VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPBL12 BL12 PRE_B VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPBLB12 BLB12 PRE_B VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPBL13 BL13 PRE_B VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPBLB13 BLB13 PRE_B VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPBL14 BL14 PRE_B VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPBLB14 BLB14 PRE_B VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPBL15 BL15 PRE_B VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPBLB15 BLB15 PRE_B VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* WORDLINE DRIVE
VWL WL_SRC 0 pwl(0 0 0.4n 0 0.45n {vdd})
RWL WL_SRC WL_IN 100
XBWL WL15 WL_IN VDRV 0 sg13g2_buf_4

* ARRAY
* Unselected wordlines sit at VSS and every row rail at VDD, as the row headers hold them in a read.
* The replica column stays closed, with its dummy bitlines at VDD.
XARR BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 WL15
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ VDD VDD 0 VDD 0 bitarray

* STORED DATA
* Row 15 stores 1 in the even columns (BL falls) and 0 in the odd ones (BLB falls). The other rows hold the
* opposite, so they leak the line that must stay high. I1 and I4 set the whole state of a cell.
.ic v(xarr.xcol0.xc0.i1)=0 v(xarr.xcol0.xc0.i4)={vdd} v(xarr.xcol1.xc0.i1)={vdd} v(xarr.xcol1.xc0.i4)=0 v(xarr.xcol2.xc0.i1)=0 v(xarr.xcol2.xc0.i4)={vdd} v(xarr.xcol3.xc0.i1)={vdd} v(xarr.xcol3.xc0.i4)=0
+ v(xarr.xcol4.xc0.i1)=0 v(xarr.xcol4.xc0.i4)={vdd} v(xarr.xcol5.xc0.i1)={vdd} v(xarr.xcol5.xc0.i4)=0 v(xarr.xcol6.xc0.i1)=0 v(xarr.xcol6.xc0.i4)={vdd} v(xarr.xcol7.xc0.i1)={vdd} v(xarr.xcol7.xc0.i4)=0
+ v(xarr.xcol8.xc0.i1)=0 v(xarr.xcol8.xc0.i4)={vdd} v(xarr.xcol9.xc0.i1)={vdd} v(xarr.xcol9.xc0.i4)=0 v(xarr.xcol10.xc0.i1)=0 v(xarr.xcol10.xc0.i4)={vdd} v(xarr.xcol11.xc0.i1)={vdd} v(xarr.xcol11.xc0.i4)=0
+ v(xarr.xcol12.xc0.i1)=0 v(xarr.xcol12.xc0.i4)={vdd} v(xarr.xcol13.xc0.i1)={vdd} v(xarr.xcol13.xc0.i4)=0 v(xarr.xcol14.xc0.i1)=0 v(xarr.xcol14.xc0.i4)={vdd} v(xarr.xcol15.xc0.i1)={vdd} v(xarr.xcol15.xc0.i4)=0
.ic v(xarr.xcol0.xc1.i1)=0 v(xarr.xcol0.xc1.i4)={vdd} v(xarr.xcol1.xc1.i1)={vdd} v(xarr.xcol1.xc1.i4)=0 v(xarr.xcol2.xc1.i1)=0 v(xarr.xcol2.xc1.i4)={vdd} v(xarr.xcol3.xc1.i1)={vdd} v(xarr.xcol3.xc1.i4)=0
+ v(xarr.xcol4.xc1.i1)=0 v(xarr.xcol4.xc1.i4)={vdd} v(xarr.xcol5.xc1.i1)={vdd} v(xarr.xcol5.xc1.i4)=0 v(xarr.xcol6.xc1.i1)=0 v(xarr.xcol6.xc1.i4)={vdd} v(xarr.xcol7.xc1.i1)={vdd} v(xarr.xcol7.xc1.i4)=0
+ v(xarr.xcol8.xc1.i1)=0 v(xarr.xcol8.xc1.i4)={vdd} v(xarr.xcol9.xc1.i1)={vdd} v(xarr.xcol9.xc1.i4)=0 v(xarr.xcol10.xc1.i1)=0 v(xarr.xcol10.xc1.i4)={vdd} v(xarr.xcol11.xc1.i1)={vdd} v(xarr.xcol11.xc1.i4)=0
+ v(xarr.xcol12.xc1.i1)=0 v(xarr.xcol12.xc1.i4)={vdd} v(xarr.xcol13.xc1.i1)={vdd} v(xarr.xcol13.xc1.i4)=0 v(xarr.xcol14.xc1.i1)=0 v(xarr.xcol14.xc1.i4)={vdd} v(xarr.xcol15.xc1.i1)={vdd} v(xarr.xcol15.xc1.i4)=0
.ic v(xarr.xcol0.xc2.i1)=0 v(xarr.xcol0.xc2.i4)={vdd} v(xarr.xcol1.xc2.i1)={vdd} v(xarr.xcol1.xc2.i4)=0 v(xarr.xcol2.xc2.i1)=0 v(xarr.xcol2.xc2.i4)={vdd} v(xarr.xcol3.xc2.i1)={vdd} v(xarr.xcol3.xc2.i4)=0
+ v(xarr.xcol4.xc2.i1)=0 v(xarr.xcol4.xc2.i4)={vdd} v(xarr.xcol5.xc2.i1)={vdd} v(xarr.xcol5.xc2.i4)=0 v(xarr.xcol6.xc2.i1)=0 v(xarr.xcol6.xc2.i4)={vdd} v(xarr.xcol7.xc2.i1)={vdd} v(xarr.xcol7.xc2.i4)=0
+ v(xarr.xcol8.xc2.i1)=0 v(xarr.xcol8.xc2.i4)={vdd} v(xarr.xcol9.xc2.i1)={vdd} v(xarr.xcol9.xc2.i4)=0 v(xarr.xcol10.xc2.i1)=0 v(xarr.xcol10.xc2.i4)={vdd} v(xarr.xcol11.xc2.i1)={vdd} v(xarr.xcol11.xc2.i4)=0
+ v(xarr.xcol12.xc2.i1)=0 v(xarr.xcol12.xc2.i4)={vdd} v(xarr.xcol13.xc2.i1)={vdd} v(xarr.xcol13.xc2.i4)=0 v(xarr.xcol14.xc2.i1)=0 v(xarr.xcol14.xc2.i4)={vdd} v(xarr.xcol15.xc2.i1)={vdd} v(xarr.xcol15.xc2.i4)=0
.ic v(xarr.xcol0.xc3.i1)=0 v(xarr.xcol0.xc3.i4)={vdd} v(xarr.xcol1.xc3.i1)={vdd} v(xarr.xcol1.xc3.i4)=0 v(xarr.xcol2.xc3.i1)=0 v(xarr.xcol2.xc3.i4)={vdd} v(xarr.xcol3.xc3.i1)={vdd} v(xarr.xcol3.xc3.i4)=0
+ v(xarr.xcol4.xc3.i1)=0 v(xarr.xcol4.xc3.i4)={vdd} v(xarr.xcol5.xc3.i1)={vdd} v(xarr.xcol5.xc3.i4)=0 v(xarr.xcol6.xc3.i1)=0 v(xarr.xcol6.xc3.i4)={vdd} v(xarr.xcol7.xc3.i1)={vdd} v(xarr.xcol7.xc3.i4)=0
+ v(xarr.xcol8.xc3.i1)=0 v(xarr.xcol8.xc3.i4)={vdd} v(xarr.xcol9.xc3.i1)={vdd} v(xarr.xcol9.xc3.i4)=0 v(xarr.xcol10.xc3.i1)=0 v(xarr.xcol10.xc3.i4)={vdd} v(xarr.xcol11.xc3.i1)={vdd} v(xarr.xcol11.xc3.i4)=0
+ v(xarr.xcol12.xc3.i1)=0 v(xarr.xcol12.xc3.i4)={vdd} v(xarr.xcol13.xc3.i1)={vdd} v(xarr.xcol13.xc3.i4)=0 v(xarr.xcol14.xc3.i1)=0 v(xarr.xcol14.xc3.i4)={vdd} v(xarr.xcol15.xc3.i1)={vdd} v(xarr.xcol15.xc3.i4)=0
.ic v(xarr.xcol0.xc4.i1)=0 v(xarr.xcol0.xc4.i4)={vdd} v(xarr.xcol1.xc4.i1)={vdd} v(xarr.xcol1.xc4.i4)=0 v(xarr.xcol2.xc4.i1)=0 v(xarr.xcol2.xc4.i4)={vdd} v(xarr.xcol3.xc4.i1)={vdd} v(xarr.xcol3.xc4.i4)=0
+ v(xarr.xcol4.xc4.i1)=0 v(xarr.xcol4.xc4.i4)={vdd} v(xarr.xcol5.xc4.i1)={vdd} v(xarr.xcol5.xc4.i4)=0 v(xarr.xcol6.xc4.i1)=0 v(xarr.xcol6.xc4.i4)={vdd} v(xarr.xcol7.xc4.i1)={vdd} v(xarr.xcol7.xc4.i4)=0
+ v(xarr.xcol8.xc4.i1)=0 v(xarr.xcol8.xc4.i4)={vdd} v(xarr.xcol9.xc4.i1)={vdd} v(xarr.xcol9.xc4.i4)=0 v(xarr.xcol10.xc4.i1)=0 v(xarr.xcol10.xc4.i4)={vdd} v(xarr.xcol11.xc4.i1)={vdd} v(xarr.xcol11.xc4.i4)=0
+ v(xarr.xcol12.xc4.i1)=0 v(xarr.xcol12.xc4.i4)={vdd} v(xarr.xcol13.xc4.i1)={vdd} v(xarr.xcol13.xc4.i4)=0 v(xarr.xcol14.xc4.i1)=0 v(xarr.xcol14.xc4.i4)={vdd} v(xarr.xcol15.xc4.i1)={vdd} v(xarr.xcol15.xc4.i4)=0
.ic v(xarr.xcol0.xc5.i1)=0 v(xarr.xcol0.xc5.i4)={vdd} v(xarr.xcol1.xc5.i1)={vdd} v(xarr.xcol1.xc5.i4)=0 v(xarr.xcol2.xc5.i1)=0 v(xarr.xcol2.xc5.i4)={vdd} v(xarr.xcol3.xc5.i1)={vdd} v(xarr.xcol3.xc5.i4)=0
+ v(xarr.xcol4.xc5.i1)=0 v(xarr.xcol4.xc5.i4)={vdd} v(xarr.xcol5.xc5.i1)={vdd} v(xarr.xcol5.xc5.i4)=0 v(xarr.xcol6.xc5.i1)=0 v(xarr.xcol6.xc5.i4)={vdd} v(xarr.xcol7.xc5.i1)={vdd} v(xarr.xcol7.xc5.i4)=0
+ v(xarr.xcol8.xc5.i1)=0 v(xarr.xcol8.xc5.i4)={vdd} v(xarr.xcol9.xc5.i1)={vdd} v(xarr.xcol9.xc5.i4)=0 v(xarr.xcol10.xc5.i1)=0 v(xarr.xcol10.xc5.i4)={vdd} v(xarr.xcol11.xc5.i1)={vdd} v(xarr.xcol11.xc5.i4)=0
+ v(xarr.xcol12.xc5.i1)=0 v(xarr.xcol12.xc5.i4)={vdd} v(xarr.xcol13.xc5.i1)={vdd} v(xarr.xcol13.xc5.i4)=0 v(xarr.xcol14.xc5.i1)=0 v(xarr.xcol14.xc5.i4)={vdd} v(xarr.xcol15.xc5.i1)={vdd} v(xarr.xcol15.xc5.i4)=0
.ic v(xarr.xcol0.xc6.i1)=0 v(xarr.xcol0.xc6.i4)={vdd} v(xarr.xcol1.xc6.i1)={vdd} v(xarr.xcol1.xc6.i4)=0 v(xarr.xcol2.xc6.i1)=0 v(xarr.xcol2.xc6.i4)={vdd} v(xarr.xcol3.xc6.i1)={vdd} v(xarr.xcol3.xc6.i4)=0
+ v(xarr.xcol4.xc6.i1)=0 v(xarr.xcol4.xc6.i4)={vdd} v(xarr.xcol5.xc6.i1)={vdd} v(xarr.xcol5.xc6.i4)=0 v(xarr.xcol6.xc6.i1)=0 v(xarr.xcol6.xc6.i4)={vdd} v(xarr.xcol7.xc6.i1)={vdd} v(xarr.xcol7.xc6.i4)=0
+ v(xarr.xcol8.xc6.i1)=0 v(xarr.xcol8.xc6.i4)={vdd} v(xarr.xcol9.xc6.i1)={vdd} v(xarr.xcol9.xc6.i4)=0 v(xarr.xcol10.xc6.i1)=0 v(xarr.xcol10.xc6.i4)={vdd} v(xarr.xcol11.xc6.i1)={vdd} v(xarr.xcol11.xc6.i4)=0
+ v(xarr.xcol12.xc6.i1)=0 v(xarr.xcol12.xc6.i4)={vdd} v(xarr.xcol13.xc6.i1)={vdd} v(xarr.xcol13.xc6.i4)=0 v(xarr.xcol14.xc6.i1)=0 v(xarr.xcol14.xc6.i4)={vdd} v(xarr.xcol15.xc6.i1)={vdd} v(xarr.xcol15.xc6.i4)=0
.ic v(xarr.xcol0.xc7.i1)=0 v(xarr.xcol0.xc7.i4)={vdd} v(xarr.xcol1.xc7.i1)={vdd} v(xarr.xcol1.xc7.i4)=0 v(xarr.xcol2.xc7.i1)=0 v(xarr.xcol2.xc7.i4)={vdd} v(xarr.xcol3.xc7.i1)={vdd} v(xarr.xcol3.xc7.i4)=0
+ v(xarr.xcol4.xc7.i1)=0 v(xarr.xcol4.xc7.i4)={vdd} v(xarr.xcol5.xc7.i1)={vdd} v(xarr.xcol5.xc7.i4)=0 v(xarr.xcol6.xc7.i1)=0 v(xarr.xcol6.xc7.i4)={vdd} v(xarr.xcol7.xc7.i1)={vdd} v(xarr.xcol7.xc7.i4)=0
+ v(xarr.xcol8.xc7.i1)=0 v(xarr.xcol8.xc7.i4)={vdd} v(xarr.xcol9.xc7.i1)={vdd} v(xarr.xcol9.xc7.i4)=0 v(xarr.xcol10.xc7.i1)=0 v(xarr.xcol10.xc7.i4)={vdd} v(xarr.xcol11.xc7.i1)={vdd} v(xarr.xcol11.xc7.i4)=0
+ v(xarr.xcol12.xc7.i1)=0 v(xarr.xcol12.xc7.i4)={vdd} v(xarr.xcol13.xc7.i1)={vdd} v(xarr.xcol13.xc7.i4)=0 v(xarr.xcol14.xc7.i1)=0 v(xarr.xcol14.xc7.i4)={vdd} v(xarr.xcol15.xc7.i1)={vdd} v(xarr.xcol15.xc7.i4)=0
.ic v(xarr.xcol0.xc8.i1)=0 v(xarr.xcol0.xc8.i4)={vdd} v(xarr.xcol1.xc8.i1)={vdd} v(xarr.xcol1.xc8.i4)=0 v(xarr.xcol2.xc8.i1)=0 v(xarr.xcol2.xc8.i4)={vdd} v(xarr.xcol3.xc8.i1)={vdd} v(xarr.xcol3.xc8.i4)=0
+ v(xarr.xcol4.xc8.i1)=0 v(xarr.xcol4.xc8.i4)={vdd} v(xarr.xcol5.xc8.i1)={vdd} v(xarr.xcol5.xc8.i4)=0 v(xarr.xcol6.xc8.i1)=0 v(xarr.xcol6.xc8.i4)={vdd} v(xarr.xcol7.xc8.i1)={vdd} v(xarr.xcol7.xc8.i4)=0
+ v(xarr.xcol8.xc8.i1)=0 v(xarr.xcol8.xc8.i4)={vdd} v(xarr.xcol9.xc8.i1)={vdd} v(xarr.xcol9.xc8.i4)=0 v(xarr.xcol10.xc8.i1)=0 v(xarr.xcol10.xc8.i4)={vdd} v(xarr.xcol11.xc8.i1)={vdd} v(xarr.xcol11.xc8.i4)=0
+ v(xarr.xcol12.xc8.i1)=0 v(xarr.xcol12.xc8.i4)={vdd} v(xarr.xcol13.xc8.i1)={vdd} v(xarr.xcol13.xc8.i4)=0 v(xarr.xcol14.xc8.i1)=0 v(xarr.xcol14.xc8.i4)={vdd} v(xarr.xcol15.xc8.i1)={vdd} v(xarr.xcol15.xc8.i4)=0
.ic v(xarr.xcol0.xc9.i1)=0 v(xarr.xcol0.xc9.i4)={vdd} v(xarr.xcol1.xc9.i1)={vdd} v(xarr.xcol1.xc9.i4)=0 v(xarr.xcol2.xc9.i1)=0 v(xarr.xcol2.xc9.i4)={vdd} v(xarr.xcol3.xc9.i1)={vdd} v(xarr.xcol3.xc9.i4)=0
+ v(xarr.xcol4.xc9.i1)=0 v(xarr.xcol4.xc9.i4)={vdd} v(xarr.xcol5.xc9.i1)={vdd} v(xarr.xcol5.xc9.i4)=0 v(xarr.xcol6.xc9.i1)=0 v(xarr.xcol6.xc9.i4)={vdd} v(xarr.xcol7.xc9.i1)={vdd} v(xarr.xcol7.xc9.i4)=0
+ v(xarr.xcol8.xc9.i1)=0 v(xarr.xcol8.xc9.i4)={vdd} v(xarr.xcol9.xc9.i1)={vdd} v(xarr.xcol9.xc9.i4)=0 v(xarr.xcol10.xc9.i1)=0 v(xarr.xcol10.xc9.i4)={vdd} v(xarr.xcol11.xc9.i1)={vdd} v(xarr.xcol11.xc9.i4)=0
+ v(xarr.xcol12.xc9.i1)=0 v(xarr.xcol12.xc9.i4)={vdd} v(xarr.xcol13.xc9.i1)={vdd} v(xarr.xcol13.xc9.i4)=0 v(xarr.xcol14.xc9.i1)=0 v(xarr.xcol14.xc9.i4)={vdd} v(xarr.xcol15.xc9.i1)={vdd} v(xarr.xcol15.xc9.i4)=0
.ic v(xarr.xcol0.xc10.i1)=0 v(xarr.xcol0.xc10.i4)={vdd} v(xarr.xcol1.xc10.i1)={vdd} v(xarr.xcol1.xc10.i4)=0 v(xarr.xcol2.xc10.i1)=0 v(xarr.xcol2.xc10.i4)={vdd} v(xarr.xcol3.xc10.i1)={vdd} v(xarr.xcol3.xc10.i4)=0
+ v(xarr.xcol4.xc10.i1)=0 v(xarr.xcol4.xc10.i4)={vdd} v(xarr.xcol5.xc10.i1)={vdd} v(xarr.xcol5.xc10.i4)=0 v(xarr.xcol6.xc10.i1)=0 v(xarr.xcol6.xc10.i4)={vdd} v(xarr.xcol7.xc10.i1)={vdd} v(xarr.xcol7.xc10.i4)=0
+ v(xarr.xcol8.xc10.i1)=0 v(xarr.xcol8.xc10.i4)={vdd} v(xarr.xcol9.xc10.i1)={vdd} v(xarr.xcol9.xc10.i4)=0 v(xarr.xcol10.xc10.i1)=0 v(xarr.xcol10.xc10.i4)={vdd} v(xarr.xcol11.xc10.i1)={vdd} v(xarr.xcol11.xc10.i4)=0
+ v(xarr.xcol12.xc10.i1)=0 v(xarr.xcol12.xc10.i4)={vdd} v(xarr.xcol13.xc10.i1)={vdd} v(xarr.xcol13.xc10.i4)=0 v(xarr.xcol14.xc10.i1)=0 v(xarr.xcol14.xc10.i4)={vdd} v(xarr.xcol15.xc10.i1)={vdd} v(xarr.xcol15.xc10.i4)=0
.ic v(xarr.xcol0.xc11.i1)=0 v(xarr.xcol0.xc11.i4)={vdd} v(xarr.xcol1.xc11.i1)={vdd} v(xarr.xcol1.xc11.i4)=0 v(xarr.xcol2.xc11.i1)=0 v(xarr.xcol2.xc11.i4)={vdd} v(xarr.xcol3.xc11.i1)={vdd} v(xarr.xcol3.xc11.i4)=0
+ v(xarr.xcol4.xc11.i1)=0 v(xarr.xcol4.xc11.i4)={vdd} v(xarr.xcol5.xc11.i1)={vdd} v(xarr.xcol5.xc11.i4)=0 v(xarr.xcol6.xc11.i1)=0 v(xarr.xcol6.xc11.i4)={vdd} v(xarr.xcol7.xc11.i1)={vdd} v(xarr.xcol7.xc11.i4)=0
+ v(xarr.xcol8.xc11.i1)=0 v(xarr.xcol8.xc11.i4)={vdd} v(xarr.xcol9.xc11.i1)={vdd} v(xarr.xcol9.xc11.i4)=0 v(xarr.xcol10.xc11.i1)=0 v(xarr.xcol10.xc11.i4)={vdd} v(xarr.xcol11.xc11.i1)={vdd} v(xarr.xcol11.xc11.i4)=0
+ v(xarr.xcol12.xc11.i1)=0 v(xarr.xcol12.xc11.i4)={vdd} v(xarr.xcol13.xc11.i1)={vdd} v(xarr.xcol13.xc11.i4)=0 v(xarr.xcol14.xc11.i1)=0 v(xarr.xcol14.xc11.i4)={vdd} v(xarr.xcol15.xc11.i1)={vdd} v(xarr.xcol15.xc11.i4)=0
.ic v(xarr.xcol0.xc12.i1)=0 v(xarr.xcol0.xc12.i4)={vdd} v(xarr.xcol1.xc12.i1)={vdd} v(xarr.xcol1.xc12.i4)=0 v(xarr.xcol2.xc12.i1)=0 v(xarr.xcol2.xc12.i4)={vdd} v(xarr.xcol3.xc12.i1)={vdd} v(xarr.xcol3.xc12.i4)=0
+ v(xarr.xcol4.xc12.i1)=0 v(xarr.xcol4.xc12.i4)={vdd} v(xarr.xcol5.xc12.i1)={vdd} v(xarr.xcol5.xc12.i4)=0 v(xarr.xcol6.xc12.i1)=0 v(xarr.xcol6.xc12.i4)={vdd} v(xarr.xcol7.xc12.i1)={vdd} v(xarr.xcol7.xc12.i4)=0
+ v(xarr.xcol8.xc12.i1)=0 v(xarr.xcol8.xc12.i4)={vdd} v(xarr.xcol9.xc12.i1)={vdd} v(xarr.xcol9.xc12.i4)=0 v(xarr.xcol10.xc12.i1)=0 v(xarr.xcol10.xc12.i4)={vdd} v(xarr.xcol11.xc12.i1)={vdd} v(xarr.xcol11.xc12.i4)=0
+ v(xarr.xcol12.xc12.i1)=0 v(xarr.xcol12.xc12.i4)={vdd} v(xarr.xcol13.xc12.i1)={vdd} v(xarr.xcol13.xc12.i4)=0 v(xarr.xcol14.xc12.i1)=0 v(xarr.xcol14.xc12.i4)={vdd} v(xarr.xcol15.xc12.i1)={vdd} v(xarr.xcol15.xc12.i4)=0
.ic v(xarr.xcol0.xc13.i1)=0 v(xarr.xcol0.xc13.i4)={vdd} v(xarr.xcol1.xc13.i1)={vdd} v(xarr.xcol1.xc13.i4)=0 v(xarr.xcol2.xc13.i1)=0 v(xarr.xcol2.xc13.i4)={vdd} v(xarr.xcol3.xc13.i1)={vdd} v(xarr.xcol3.xc13.i4)=0
+ v(xarr.xcol4.xc13.i1)=0 v(xarr.xcol4.xc13.i4)={vdd} v(xarr.xcol5.xc13.i1)={vdd} v(xarr.xcol5.xc13.i4)=0 v(xarr.xcol6.xc13.i1)=0 v(xarr.xcol6.xc13.i4)={vdd} v(xarr.xcol7.xc13.i1)={vdd} v(xarr.xcol7.xc13.i4)=0
+ v(xarr.xcol8.xc13.i1)=0 v(xarr.xcol8.xc13.i4)={vdd} v(xarr.xcol9.xc13.i1)={vdd} v(xarr.xcol9.xc13.i4)=0 v(xarr.xcol10.xc13.i1)=0 v(xarr.xcol10.xc13.i4)={vdd} v(xarr.xcol11.xc13.i1)={vdd} v(xarr.xcol11.xc13.i4)=0
+ v(xarr.xcol12.xc13.i1)=0 v(xarr.xcol12.xc13.i4)={vdd} v(xarr.xcol13.xc13.i1)={vdd} v(xarr.xcol13.xc13.i4)=0 v(xarr.xcol14.xc13.i1)=0 v(xarr.xcol14.xc13.i4)={vdd} v(xarr.xcol15.xc13.i1)={vdd} v(xarr.xcol15.xc13.i4)=0
.ic v(xarr.xcol0.xc14.i1)=0 v(xarr.xcol0.xc14.i4)={vdd} v(xarr.xcol1.xc14.i1)={vdd} v(xarr.xcol1.xc14.i4)=0 v(xarr.xcol2.xc14.i1)=0 v(xarr.xcol2.xc14.i4)={vdd} v(xarr.xcol3.xc14.i1)={vdd} v(xarr.xcol3.xc14.i4)=0
+ v(xarr.xcol4.xc14.i1)=0 v(xarr.xcol4.xc14.i4)={vdd} v(xarr.xcol5.xc14.i1)={vdd} v(xarr.xcol5.xc14.i4)=0 v(xarr.xcol6.xc14.i1)=0 v(xarr.xcol6.xc14.i4)={vdd} v(xarr.xcol7.xc14.i1)={vdd} v(xarr.xcol7.xc14.i4)=0
+ v(xarr.xcol8.xc14.i1)=0 v(xarr.xcol8.xc14.i4)={vdd} v(xarr.xcol9.xc14.i1)={vdd} v(xarr.xcol9.xc14.i4)=0 v(xarr.xcol10.xc14.i1)=0 v(xarr.xcol10.xc14.i4)={vdd} v(xarr.xcol11.xc14.i1)={vdd} v(xarr.xcol11.xc14.i4)=0
+ v(xarr.xcol12.xc14.i1)=0 v(xarr.xcol12.xc14.i4)={vdd} v(xarr.xcol13.xc14.i1)={vdd} v(xarr.xcol13.xc14.i4)=0 v(xarr.xcol14.xc14.i1)=0 v(xarr.xcol14.xc14.i4)={vdd} v(xarr.xcol15.xc14.i1)={vdd} v(xarr.xcol15.xc14.i4)=0
.ic v(xarr.xcol0.xc15.i1)={vdd} v(xarr.xcol0.xc15.i4)=0 v(xarr.xcol1.xc15.i1)=0 v(xarr.xcol1.xc15.i4)={vdd} v(xarr.xcol2.xc15.i1)={vdd} v(xarr.xcol2.xc15.i4)=0 v(xarr.xcol3.xc15.i1)=0 v(xarr.xcol3.xc15.i4)={vdd}
+ v(xarr.xcol4.xc15.i1)={vdd} v(xarr.xcol4.xc15.i4)=0 v(xarr.xcol5.xc15.i1)=0 v(xarr.xcol5.xc15.i4)={vdd} v(xarr.xcol6.xc15.i1)={vdd} v(xarr.xcol6.xc15.i4)=0 v(xarr.xcol7.xc15.i1)=0 v(xarr.xcol7.xc15.i4)={vdd}
+ v(xarr.xcol8.xc15.i1)={vdd} v(xarr.xcol8.xc15.i4)=0 v(xarr.xcol9.xc15.i1)=0 v(xarr.xcol9.xc15.i4)={vdd} v(xarr.xcol10.xc15.i1)={vdd} v(xarr.xcol10.xc15.i4)=0 v(xarr.xcol11.xc15.i1)=0 v(xarr.xcol11.xc15.i4)={vdd}
+ v(xarr.xcol12.xc15.i1)={vdd} v(xarr.xcol12.xc15.i4)=0 v(xarr.xcol13.xc15.i1)=0 v(xarr.xcol13.xc15.i4)={vdd} v(xarr.xcol14.xc15.i1)={vdd} v(xarr.xcol14.xc15.i4)=0 v(xarr.xcol15.xc15.i1)=0 v(xarr.xcol15.xc15.i4)={vdd}

.option method=gear klu

.control
save v(VDD) v(WL15)
save v(BL0) v(BL1) v(BL2) v(BL3) v(BL4) v(BL5) v(BL6) v(BL7) v(BL8) v(BL9) v(BL10) v(BL11) v(BL12) v(BL13) v(BL14) v(BL15)
save v(BLB0) v(BLB1) v(BLB2) v(BLB3) v(BLB4) v(BLB5) v(BLB6) v(BLB7) v(BLB8) v(BLB9) v(BLB10) v(BLB11) v(BLB12) v(BLB13) v(BLB14) v(BLB15)
tran 5p 2.4n 0 10p
let supply = v(VDD)[0]
let half = 0.5*supply
meas tran wl_half when v(WL15)=$&half rise=1
let read_at = wl_half + 1.5e-9
foreach column 0 2 4 6 8 10 12 14
  let split = v(BLB$column) - v(BL$column)
  meas tran split$column find split at=$&read_at
end
foreach column 1 3 5 7 9 11 13 15
  let split = v(BL$column) - v(BLB$column)
  meas tran split$column find split at=$&read_at
end
let worst = split0
foreach column 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  if split$column < worst
    let worst = split$column
  end
end
let split_min_mv = 1000*worst
print split_min_mv
.endc
.end

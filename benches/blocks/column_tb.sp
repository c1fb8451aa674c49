column write and read: write 1, read, write 0, read
VDD VDD 0 {vdd}
VSS VSS 0 0

* CONTROL SOURCES
* Cycles start at 5, 25, 45 and 65 ns after an initial precharge. WL edges come 0.3 ns after
* the phase edges to stand in for the decoder and wordline driver.
VPRE PRE_SRC 0 pwl(0 0 5n 0 5.05n {vdd} 15n {vdd} 15.05n 0 25n 0 25.05n {vdd} 32.5n {vdd} 32.55n 0
+ 45n 0 45.05n {vdd} 55n {vdd} 55.05n 0 65n 0 65.05n {vdd} 72.5n {vdd} 72.55n 0)
VWL WL_SRC 0 pwl(0 0 5.3n 0 5.35n {vdd} 12.8n {vdd} 12.85n 0 25.3n 0 25.35n {vdd} 27.8n {vdd} 27.85n 0
+ 45.3n 0 45.35n {vdd} 52.8n {vdd} 52.85n 0 65.3n 0 65.35n {vdd} 67.8n {vdd} 67.85n 0)
VSAE SAE_SRC 0 pwl(0 0 27.5n 0 27.55n {vdd} 32.5n {vdd} 32.55n 0 67.5n 0 67.55n {vdd} 72.5n {vdd} 72.55n 0)
VWEN WEN_SRC 0 pwl(0 0 5n 0 5.05n {vdd} 15n {vdd} 15.05n 0 45n 0 45.05n {vdd} 55n {vdd} 55.05n 0)
VD D_SRC 0 pwl(0 {vdd} 40n {vdd} 40.05n 0)

* CONTROL BUFFERS
RPRE PRE_SRC PRE_IN 100
XBPRE PRE_DRV PRE_IN VDD VSS sg13g2_buf_8
RWL WL_SRC WL_IN 100
XBWL WL_DRV WL_IN VDD VSS sg13g2_buf_4
RSAE SAE_SRC SAE_IN 100
XBSAE SAE_DRV SAE_IN VDD VSS sg13g2_buf_8
RWEN WEN_SRC WEN_IN 100
XBWEN WEN_DRV WEN_IN VDD VSS sg13g2_buf_8
RD D_SRC D_IN 100
XBD D D_IN VDD VSS sg13g2_buf_1

* ROW LOADS
* Row wire of 96 um on every shared control. The other 15 columns' gates hang here too, estimated
* from this column's charge (see q_*_ff), and on WL the other 15 cells' two access gates.
XCPRE PRE_DRV VSS cparasitic c=19f
XCPRE15 PRE_DRV VSS cparasitic c=65f
XCSAE SAE_DRV VSS cparasitic c=19f
XCSAE15 SAE_DRV VSS cparasitic c=150f
XCWEN WEN_DRV VSS cparasitic c=19f
XCWEN15 WEN_DRV VSS cparasitic c=77f
XCWL WL_DRV VSS cparasitic c=19f
XCWL15 WL_DRV VSS cparasitic c=105f

* CURRENT PROBES
VMPRE PRE_DRV PRE_B 0
VMSAE SAE_DRV SAE 0
VMWEN WEN_DRV WEN 0
VMWL WL_DRV WL 0

* BITLINE
XCELL BL BLB WL VDD VSS rhbd10t
X1 BL BLB VSS VDD VSS rhbd10t
X2 BL BLB VSS VDD VSS rhbd10t
X3 BL BLB VSS VDD VSS rhbd10t
X4 BL BLB VSS VDD VSS rhbd10t
X5 BL BLB VSS VDD VSS rhbd10t
X6 BL BLB VSS VDD VSS rhbd10t
X7 BL BLB VSS VDD VSS rhbd10t
X8 BL BLB VSS VDD VSS rhbd10t
X9 BL BLB VSS VDD VSS rhbd10t
X10 BL BLB VSS VDD VSS rhbd10t
X11 BL BLB VSS VDD VSS rhbd10t
X12 BL BLB VSS VDD VSS rhbd10t
X13 BL BLB VSS VDD VSS rhbd10t
X14 BL BLB VSS VDD VSS rhbd10t
X15 BL BLB VSS VDD VSS rhbd10t
XCBL BL VSS cparasitic c=16f
XCBLB BLB VSS cparasitic c=16f

* PERIPHERY
XPRE BL BLB PRE_B VDD precharge
XWD BL BLB D WEN VDD VSS writedrv
XSA BL BLB SAE Q VDD VSS senseamp
XCQ Q VSS cparasitic c=10f

* INITIAL STATE
* Every cell holds 0, and the unselected ones keep it, so BLB leaks towards the read of a 1. Q starts at 0.
.ic v(BL)={vdd} v(BLB)={vdd} v(Q)=0 v(xsa.latch)=0 v(xsa.latch_b)={vdd}
+ v(xcell.i1)=0 v(xcell.i2)={vdd} v(xcell.i3)=0 v(xcell.i4)={vdd}
+ v(x1.i1)=0 v(x1.i2)={vdd} v(x1.i3)=0 v(x1.i4)={vdd} v(x2.i1)=0 v(x2.i2)={vdd} v(x2.i3)=0 v(x2.i4)={vdd}
+ v(x3.i1)=0 v(x3.i2)={vdd} v(x3.i3)=0 v(x3.i4)={vdd} v(x4.i1)=0 v(x4.i2)={vdd} v(x4.i3)=0 v(x4.i4)={vdd}
+ v(x5.i1)=0 v(x5.i2)={vdd} v(x5.i3)=0 v(x5.i4)={vdd} v(x6.i1)=0 v(x6.i2)={vdd} v(x6.i3)=0 v(x6.i4)={vdd}
+ v(x7.i1)=0 v(x7.i2)={vdd} v(x7.i3)=0 v(x7.i4)={vdd} v(x8.i1)=0 v(x8.i2)={vdd} v(x8.i3)=0 v(x8.i4)={vdd}
+ v(x9.i1)=0 v(x9.i2)={vdd} v(x9.i3)=0 v(x9.i4)={vdd} v(x10.i1)=0 v(x10.i2)={vdd} v(x10.i3)=0 v(x10.i4)={vdd}
+ v(x11.i1)=0 v(x11.i2)={vdd} v(x11.i3)=0 v(x11.i4)={vdd} v(x12.i1)=0 v(x12.i2)={vdd} v(x12.i3)=0 v(x12.i4)={vdd}
+ v(x13.i1)=0 v(x13.i2)={vdd} v(x13.i3)=0 v(x13.i4)={vdd} v(x14.i1)=0 v(x14.i2)={vdd} v(x14.i3)=0 v(x14.i4)={vdd}
+ v(x15.i1)=0 v(x15.i2)={vdd} v(x15.i3)=0 v(x15.i4)={vdd}

.control
save v(BL) v(BLB) v(WL) v(SAE) v(PRE_B) v(WEN) v(Q) v(VDD) v(xsa.set_b) v(xsa.reset_b)
+ v(xcell.i1) v(xcell.i2) v(xcell.i3) v(xcell.i4) i(VMPRE) i(VMSAE) i(VMWEN) i(VMWL)
tran 5p 85n 0 10p
let vv = v(VDD)[0]
let half = 0.5*vv
let low = 0.1*vv
let high = 0.9*vv
let pre_level = 0.95*vv

* WRITE 1
meas tran wl_w1 when v(WL)=$&half rise=1 td=4n
meas tran i1_w1 when v(xcell.i1)=$&high rise=1 td=4n
meas tran i3_w1 when v(xcell.i3)=$&high rise=1 td=4n
meas tran i2_w1 when v(xcell.i2)=$&low fall=1 td=4n
meas tran i4_w1 when v(xcell.i4)=$&low fall=1 td=4n
let last_a = (i1_w1 + i3_w1 + abs(i1_w1 - i3_w1))/2
let last_b = (i2_w1 + i4_w1 + abs(i2_w1 - i4_w1))/2
let write1_ns = ((last_a + last_b + abs(last_a - last_b))/2 - wl_w1)*1e9
meas tran pull_w1 trig v(WEN) val=$&half rise=1 td=4n targ v(BL) val=$&low fall=1 td=4n
meas tran pre_w1 trig v(PRE_B) val=$&half fall=1 td=14n targ v(BL) val=$&pre_level rise=1 td=14n

* READ 1
let split = v(BLB) - v(BL)
meas tran split1 find split when v(SAE)=$&half rise=1 td=20n
meas tran resolve1 trig v(SAE) val=$&half rise=1 td=20n targ v(xsa.set_b) val=$&half fall=1 td=20n
meas tran sense1 trig v(SAE) val=$&half rise=1 td=20n targ v(Q) val=$&half rise=1 td=20n
meas tran cell_r1 find v(xcell.i1) at=44n

* WRITE 0
meas tran wl_w0 when v(WL)=$&half rise=1 td=44n
meas tran i1_w0 when v(xcell.i1)=$&low fall=1 td=44n
meas tran i3_w0 when v(xcell.i3)=$&low fall=1 td=44n
meas tran i2_w0 when v(xcell.i2)=$&high rise=1 td=44n
meas tran i4_w0 when v(xcell.i4)=$&high rise=1 td=44n
let last_a = (i1_w0 + i3_w0 + abs(i1_w0 - i3_w0))/2
let last_b = (i2_w0 + i4_w0 + abs(i2_w0 - i4_w0))/2
let write0_ns = ((last_a + last_b + abs(last_a - last_b))/2 - wl_w0)*1e9
meas tran pull_w0 trig v(WEN) val=$&half rise=1 td=44n targ v(BLB) val=$&low fall=1 td=44n
meas tran pre_w0 trig v(PRE_B) val=$&half fall=1 td=54n targ v(BLB) val=$&pre_level rise=1 td=54n
meas tran q_held find v(Q) at=64n

* READ 0
let split_inverse = v(BL) - v(BLB)
meas tran split0 find split_inverse when v(SAE)=$&half rise=1 td=60n
meas tran resolve0 trig v(SAE) val=$&half rise=1 td=60n targ v(xsa.reset_b) val=$&half fall=1 td=60n
meas tran sense0 trig v(SAE) val=$&half rise=1 td=60n targ v(Q) val=$&half fall=1 td=60n
meas tran cell_r0 find v(xcell.i1) at=84n
meas tran q_end find v(Q) at=84n

* GATE CHARGE ON SHARED CONTROLS
meas tran charge_pre integ i(VMPRE) from=24.8n to=27n
meas tran charge_sae integ i(VMSAE) from=27.3n to=30n
meas tran charge_wen integ i(VMWEN) from=44.8n to=47n
meas tran charge_wl integ i(VMWL) from=45.1n to=47.5n

* FIGURES
let split_mv = 1000*(split1 + split0 - abs(split1 - split0))/2
let split1_mv = 1000*split1
let split0_mv = 1000*split0
let write_ns = (write1_ns + write0_ns + abs(write1_ns - write0_ns))/2
let resolve_ns = 1e9*(resolve1 + resolve0 + abs(resolve1 - resolve0))/2
let sense_ns = 1e9*(sense1 + sense0 + abs(sense1 - sense0))/2
let pull_ns = 1e9*(pull_w1 + pull_w0 + abs(pull_w1 - pull_w0))/2
let precharge_ns = 1e9*(pre_w1 + pre_w0 + abs(pre_w1 - pre_w0))/2
let read1_ok = cell_r1/vv
let read0_ok = 1 - cell_r0/vv
let q_held_ok = q_held/vv
let q_end_ok = 1 - q_end/vv
let c_pre_ff = 1e15*charge_pre/vv
let c_sae_ff = 1e15*charge_sae/vv
let c_wen_ff = 1e15*charge_wen/vv
let c_wl_ff = 1e15*charge_wl/vv
print split_mv split1_mv split0_mv write_ns write1_ns write0_ns resolve_ns sense_ns pull_ns precharge_ns
print read1_ok read0_ok q_held_ok q_end_ok c_pre_ff c_sae_ff c_wen_ff c_wl_ff
.endc
.end

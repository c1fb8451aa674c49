sense amplifier decisions at a 120 mV split of either sign, under mismatch
.param split=0.12
.param sign=1
.param bl_split={sign*split}
.param q_start={sign > 0 ? 0 : 1}

* SAE DRIVER
VSAE SAE_SRC 0 pwl(0 0 1n 0 1.05n {vdd} 3.5n {vdd} 3.55n 0)
XBSAE SAE_DRV SAE_SRC VDD 0 sg13g2_buf_8
XCSAE SAE_DRV 0 cparasitic c=19f
* The other 15 amplifiers' SAE load, 3.5 fF each.
XCSAE15 SAE_DRV 0 cparasitic c=53f
VDD VDD 0 {vdd}

* BITLINES
* Both lines float at their read levels, the lower one below VDD by the split, so that the
* kickback lands on the bitline capacitance.
XCBL BL 0 cparasitic c=35f
XCBLB BLB 0 cparasitic c=35f
XSA BL BLB SAE_DRV Q VDD 0 senseamp
XLQ QL Q VDD 0 sg13g2_inv_1
XCQ Q 0 cparasitic c=8f
.ic v(BL)={vdd - max(bl_split, 0)} v(BLB)={vdd + min(bl_split, 0)}
+ v(Q)={q_start*vdd} v(xsa.latch)={q_start*vdd} v(xsa.latch_b)={(1 - q_start)*vdd}

.option method=gear
.control
save v(Q) v(VDD)
* BL below BLB must turn Q from 0 to 1, and BLB below BL must turn it back to 0. The mismatch
* draw stays the same across alterparam and reset.
tran 2p 3.4n 0 10p
let supply = v(VDD)[0]
meas tran q_low_bl find v(Q) at=3.4n
set supply = $&supply
set q_low_bl = $&q_low_bl
alterparam sign = -1
reset
tran 2p 3.4n 0 10p
meas tran q_high_bl find v(Q) at=3.4n
let wrong_reads = ($q_low_bl lt 0.9*$supply) + (q_high_bl gt 0.1*$supply)
print wrong_reads
.endc
.end

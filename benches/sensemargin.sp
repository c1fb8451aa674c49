sense amplifier decisions at a 120 mV split of either sign, under mismatch
.param split=0.12

* SAE DRIVER
VSAE SAE_SRC 0 pwl(0 0 1n 0 1.05n {vdd} 3.5n {vdd} 3.55n 0)
XBSAE SAE_DRV SAE_SRC VDD 0 sg13g2_buf_8
XCSAE SAE_DRV 0 cparasitic c=19f
* The other 15 amplifiers' tails and the rest of the wire.
XCSAE15 SAE_DRV 0 cparasitic c=150f
VDD VDD 0 {vdd}

* BITLINES
* Both lines float at their read levels so that the kickback lands on the bitline capacitance.
XCBL BL 0 cparasitic c=50f
XCBLB BLB 0 cparasitic c=50f
XSA BL BLB SAE_DRV Q VDD 0 senseamp
XLQ QL Q VDD 0 sg13g2_inv_1
XCQ Q 0 cparasitic c=8f
.ic v(BL)={vdd-split} v(BLB)={vdd} v(Q)=0 v(xsa.latch)=0 v(xsa.latch_b)={vdd}

.option method=gear
.control
save v(Q) v(VDD)
* BL below BLB must give Q = 1; the mismatch draw stays the same across alterparam and reset.
tran 2p 3.4n 0 10p
let supply = v(VDD)[0]
meas tran q_low_bl find v(Q) at=3.4n
set supply = $&supply
set q_low_bl = $&q_low_bl
alterparam split = -0.12
reset
tran 2p 3.4n 0 10p
meas tran q_high_bl find v(Q) at=3.4n
let wrong_reads = ($q_low_bl lt 0.9*$supply) + (q_high_bl gt 0.1*$supply)
print wrong_reads
.endc
.end

precharge recovery of a 50 fF bitline pair
VDD VDD 0 {vdd}
VSS VSS 0 0

* PRE_B DRIVER
VPIN PIN 0 pulse({vdd} 0 1n 50p 50p 3n 10n)
RPIN PIN PIN_R 100
XBUF PRE_B PIN_R VDD VSS sg13g2_buf_4
XCW PRE_B VSS cparasitic c=19f

* BITLINES
XPRE BL BLB PRE_B VDD precharge
XCBL BL VSS cparasitic c=50f
XCBLB BLB VSS cparasitic c=50f
.ic v(BL)=0 v(BLB)={vdd}

.control
tran 2p 5n 0 5p
let vv = v(VDD)[0]
meas tran t_pre when v(PRE_B)=0.5*vv fall=1
meas tran t_bl when v(BL)=0.95*vv rise=1
let pre_ns = (t_bl - t_pre)*1e9
print pre_ns
.endc
.end

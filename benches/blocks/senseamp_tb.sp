sense amplifier delay at a 120 mV split and input offset
VDD VDD 0 {vdd}
VSS VSS 0 0
.param split=0.12

* SAE DRIVER
VSAE SAE_SRC 0 pwl(0 0 1n 0 1.05n {vdd} 3.5n {vdd} 3.55n 0)
RSAE SAE_SRC SAE_IN 100
XBSAE SAE_DRV SAE_IN VDD VSS sg13g2_buf_8
XCSAE SAE_DRV VSS cparasitic c=19f
XCSAE15 SAE_DRV VSS cparasitic c=150f
VMSAE SAE_DRV SAE 0

* BITLINES
* Both lines float at their read levels, BL below BLB by split, so the amplifier's kickback lands on the
* real bitline capacitance.
XCBL BL VSS cparasitic c=50f
XCBLB BLB VSS cparasitic c=50f
XSA BL BLB SAE Q VDD VSS senseamp
XCQ Q VSS cparasitic c=10f
.ic v(BL)={vdd-split} v(BLB)={vdd} v(Q)=0 v(xsa.latch)=0 v(xsa.latch_b)={vdd}

.control
save v(SAE) v(Q) v(xsa.set_b) v(VDD)
tran 2p 3.4n 0 5p
let vv = v(VDD)[0]
let half = 0.5*vv
meas tran resolve trig v(SAE) val=$&half rise=1 targ v(xsa.set_b) val=$&half fall=1
meas tran sense trig v(SAE) val=$&half rise=1 targ v(Q) val=$&half rise=1
let resolve_ns = 1e9*resolve
let latch_ns = 1e9*(sense - resolve)
let sense_ns = 1e9*sense
print resolve_ns latch_ns sense_ns

* OFFSET SEARCH
* Bisect the split at which Q turns to 1. The mismatch draw stays fixed across alterparam and reset.
* The search state lives in the const plot, because every tran opens a new current plot.
set supply = $&vv
setplot const
let vv = $supply
let low_split = -0.15
let high_split = 0.15
let step = 0
while step < 9
  let middle = (low_split + high_split)/2
  alterparam split = $&middle
  reset
  tran 2p 3.4n 0 5p
  let q_end = v(Q)[length(v(Q)) - 1]
  set q_end = $&q_end
  setplot const
  if $q_end > 0.5*vv
    let high_split = middle
  else
    let low_split = middle
  end
  let step = step + 1
end
let offset_mv = 1000*(low_split + high_split)/2
let abs_offset_mv = abs(offset_mv)
print offset_mv abs_offset_mv
.endc
.end

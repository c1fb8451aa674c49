sense amplifier delay at a 120 mV split and input offset
VDD VDD 0 {vdd}
VSS VSS 0 0
.param split=0.12
.param sign=1
.param bl_split={sign*split}
.param q_start={sign > 0 ? 0 : 1}

* SAE DRIVER
VSAE SAE_SRC 0 pwl(0 0 1n 0 1.05n {vdd} 3.5n {vdd} 3.55n 0)
RSAE SAE_SRC SAE_IN 100
XBSAE SAE_DRV SAE_IN VDD VSS sg13g2_buf_8
XCSAE SAE_DRV VSS cparasitic c=19f
* The other 15 amplifiers' SAE load.
XCSAE15 SAE_DRV VSS cparasitic c=53f
VMSAE SAE_DRV SAE 0

* BITLINES
* Both lines float at their read levels, the lower one below VDD by the split, so the amplifier's
* kickback lands on the real bitline capacitance.
XCBL BL VSS cparasitic c=35f
XCBLB BLB VSS cparasitic c=35f
XSA BL BLB SAE Q VDD VSS senseamp
XLQ QL Q VDD VSS sg13g2_inv_1
XCQ Q VSS cparasitic c=8f
.ic v(BL)={vdd - max(bl_split, 0)} v(BLB)={vdd + min(bl_split, 0)}
+ v(Q)={q_start*vdd} v(xsa.latch)={q_start*vdd} v(xsa.latch_b)={(1 - q_start)*vdd}

.option method=gear
.control
save v(SAE) v(Q) v(xsa.set_b) v(xsa.reset_b) v(VDD)

* READ OF 1
tran 2p 3.4n 0 5p
let vv = v(VDD)[0]
let half = 0.5*vv
meas tran resolve_rise trig v(SAE) val=$&half rise=1 targ v(xsa.set_b) val=$&half fall=1
meas tran sense_rise trig v(SAE) val=$&half rise=1 targ v(Q) val=$&half rise=1
set supply = $&vv
set resolve_rise = $&resolve_rise
set sense_rise = $&sense_rise

* READ OF 0
* Q starts high and BLB is the lower line.
alterparam sign = -1
reset
tran 2p 3.4n 0 5p
let half = 0.5*$supply
meas tran resolve_fall trig v(SAE) val=$&half rise=1 targ v(xsa.reset_b) val=$&half fall=1
meas tran sense_fall trig v(SAE) val=$&half rise=1 targ v(Q) val=$&half fall=1
let resolve_rise_ns = 1e9*$resolve_rise
let sense_rise_ns = 1e9*$sense_rise
let resolve_fall_ns = 1e9*resolve_fall
let sense_fall_ns = 1e9*sense_fall
let sense_ns = max(sense_rise_ns, sense_fall_ns)
print resolve_rise_ns sense_rise_ns resolve_fall_ns sense_fall_ns sense_ns

* OFFSET SEARCH
* Bisect the split at which Q turns to 1, with Q starting low. The mismatch draw stays fixed
* across alterparam and reset. The search state lives in the const plot, because every tran opens
* a new current plot.
alterparam sign = 1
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

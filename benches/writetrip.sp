static write of the cell, one bitline swept from VDD to VSS with the wordline high
VDD VDD 0 {vdd}
VFRACTION FRACTION 0 1
EBL_ONE BL_ONE 0 FRACTION 0 {vdd}
EBLB_ZERO BLB_ZERO 0 FRACTION 0 {vdd}

* CELLS
* XONE holds 0 and is written to 1 through BL; XZERO holds 1 and is written to 0 through BLB.
XONE BL_ONE VDD VDD VDD 0 rhbd10t
XZERO VDD BLB_ZERO VDD VDD 0 rhbd10t
.nodeset v(xone.i1)=0 v(xone.i3)=0 v(xone.i2)={vdd} v(xone.i4)={vdd}
.nodeset v(xzero.i1)={vdd} v(xzero.i3)={vdd} v(xzero.i2)=0 v(xzero.i4)=0

.control
save v(VDD) v(BL_ONE) v(BLB_ZERO) v(xone.i1) v(xone.i3) v(xzero.i1) v(xzero.i3)
dc VFRACTION 1 0 -0.001
let supply = v(VDD)[0]
let last = length(v(VDD)) - 1

* A write is done when both I1 and I3 have crossed mid-supply.
let one_written = (v(xone.i1) gt 0.5*supply) and (v(xone.i3) gt 0.5*supply)
let zero_written = (v(xzero.i1) lt 0.5*supply) and (v(xzero.i3) lt 0.5*supply)
let started = (one_written[0] = 0) and (zero_written[0] = 0)

* The line falls, so the first written point is the highest level that writes.
let trip_mv_one = 1000*vecmax(v(BL_ONE)*one_written)
let trip_mv_zero = 1000*vecmax(v(BLB_ZERO)*zero_written)
let writes_failed = (1 - one_written[last]) + (1 - zero_written[last])
if started = 0
  let writes_failed = 2
end
print trip_mv_one trip_mv_zero writes_failed
.endc
.end

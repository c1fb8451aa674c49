upset recovery of the rhbd10t cell, 2 ps / 50 ps double-exponential strikes
* One cell per case, each on its own precharged bitline pair with an idle write driver. A strike drains a node
* that stores 1 and charges a node that stores 0, so qN carries the sign. Cases 0-7 are single nodes at 30 fC,
* 8-11 the protected pairs at 15 fC, 12-19 the other pairs at 15 fC (printed, not judged).

.param tstrike=1n
.func strike(q) {q*1e-15/48e-12*(exp(-(time-tstrike)/50e-12)-exp(-(time-tstrike)/2e-12))}

.subckt strikecase VDD VSS PRE_B WEN WL D q1=0 q2=0 q3=0 q4=0
XCELL BL BLB WL VDD VSS rhbd10t
XPRE BL BLB PRE_B VDD precharge
XWD BL BLB D WEN VDD VSS writedrv
XCBL BL VSS cparasitic c=40f
XCBLB BLB VSS cparasitic c=40f
BS1 XCELL.I1 VSS I = time > tstrike ? strike(q1) : 0
BS2 XCELL.I2 VSS I = time > tstrike ? strike(q2) : 0
BS3 XCELL.I3 VSS I = time > tstrike ? strike(q3) : 0
BS4 XCELL.I4 VSS I = time > tstrike ? strike(q4) : 0
.ends strikecase

* SUPPLY AND IDLE CONTROLS
VDD VDD 0 {vdd}
VLOW LOW 0 0
XBPRE PRE_B LOW VDD 0 sg13g2_buf_4
XBWEN WEN LOW VDD 0 sg13g2_buf_4
XBWL WL LOW VDD 0 sg13g2_buf_4
XBD D LOW VDD 0 sg13g2_buf_4

* SINGLE NODES, 30 FC
X0 VDD 0 PRE_B WEN WL D strikecase q1=30
X1 VDD 0 PRE_B WEN WL D strikecase q2=-30
X2 VDD 0 PRE_B WEN WL D strikecase q3=30
X3 VDD 0 PRE_B WEN WL D strikecase q4=-30
X4 VDD 0 PRE_B WEN WL D strikecase q1=-30
X5 VDD 0 PRE_B WEN WL D strikecase q2=30
X6 VDD 0 PRE_B WEN WL D strikecase q3=-30
X7 VDD 0 PRE_B WEN WL D strikecase q4=30

* PROTECTED PAIRS, 15 FC
X8 VDD 0 PRE_B WEN WL D strikecase q1=15 q4=-15
X9 VDD 0 PRE_B WEN WL D strikecase q2=-15 q3=15
X10 VDD 0 PRE_B WEN WL D strikecase q1=-15 q2=15
X11 VDD 0 PRE_B WEN WL D strikecase q3=-15 q4=15

* OTHER PAIRS, 15 FC
X12 VDD 0 PRE_B WEN WL D strikecase q1=15 q2=-15
X13 VDD 0 PRE_B WEN WL D strikecase q1=15 q3=15
X14 VDD 0 PRE_B WEN WL D strikecase q2=-15 q4=-15
X15 VDD 0 PRE_B WEN WL D strikecase q3=15 q4=-15
X16 VDD 0 PRE_B WEN WL D strikecase q1=-15 q3=-15
X17 VDD 0 PRE_B WEN WL D strikecase q1=-15 q4=15
X18 VDD 0 PRE_B WEN WL D strikecase q2=15 q3=-15
X19 VDD 0 PRE_B WEN WL D strikecase q2=15 q4=15

* STORED DATA
* A stored 1 is I1 = I3 = 1 and I2 = I4 = 0. Cases 0-3, 8, 9 and 12-15 store 1, the others 0.
.ic v(x0.xcell.i1)={vdd} v(x0.xcell.i2)=0 v(x0.xcell.i3)={vdd} v(x0.xcell.i4)=0
.ic v(x1.xcell.i1)={vdd} v(x1.xcell.i2)=0 v(x1.xcell.i3)={vdd} v(x1.xcell.i4)=0
.ic v(x2.xcell.i1)={vdd} v(x2.xcell.i2)=0 v(x2.xcell.i3)={vdd} v(x2.xcell.i4)=0
.ic v(x3.xcell.i1)={vdd} v(x3.xcell.i2)=0 v(x3.xcell.i3)={vdd} v(x3.xcell.i4)=0
.ic v(x4.xcell.i1)=0 v(x4.xcell.i2)={vdd} v(x4.xcell.i3)=0 v(x4.xcell.i4)={vdd}
.ic v(x5.xcell.i1)=0 v(x5.xcell.i2)={vdd} v(x5.xcell.i3)=0 v(x5.xcell.i4)={vdd}
.ic v(x6.xcell.i1)=0 v(x6.xcell.i2)={vdd} v(x6.xcell.i3)=0 v(x6.xcell.i4)={vdd}
.ic v(x7.xcell.i1)=0 v(x7.xcell.i2)={vdd} v(x7.xcell.i3)=0 v(x7.xcell.i4)={vdd}
.ic v(x8.xcell.i1)={vdd} v(x8.xcell.i2)=0 v(x8.xcell.i3)={vdd} v(x8.xcell.i4)=0
.ic v(x9.xcell.i1)={vdd} v(x9.xcell.i2)=0 v(x9.xcell.i3)={vdd} v(x9.xcell.i4)=0
.ic v(x10.xcell.i1)=0 v(x10.xcell.i2)={vdd} v(x10.xcell.i3)=0 v(x10.xcell.i4)={vdd}
.ic v(x11.xcell.i1)=0 v(x11.xcell.i2)={vdd} v(x11.xcell.i3)=0 v(x11.xcell.i4)={vdd}
.ic v(x12.xcell.i1)={vdd} v(x12.xcell.i2)=0 v(x12.xcell.i3)={vdd} v(x12.xcell.i4)=0
.ic v(x13.xcell.i1)={vdd} v(x13.xcell.i2)=0 v(x13.xcell.i3)={vdd} v(x13.xcell.i4)=0
.ic v(x14.xcell.i1)={vdd} v(x14.xcell.i2)=0 v(x14.xcell.i3)={vdd} v(x14.xcell.i4)=0
.ic v(x15.xcell.i1)={vdd} v(x15.xcell.i2)=0 v(x15.xcell.i3)={vdd} v(x15.xcell.i4)=0
.ic v(x16.xcell.i1)=0 v(x16.xcell.i2)={vdd} v(x16.xcell.i3)=0 v(x16.xcell.i4)={vdd}
.ic v(x17.xcell.i1)=0 v(x17.xcell.i2)={vdd} v(x17.xcell.i3)=0 v(x17.xcell.i4)={vdd}
.ic v(x18.xcell.i1)=0 v(x18.xcell.i2)={vdd} v(x18.xcell.i3)=0 v(x18.xcell.i4)={vdd}
.ic v(x19.xcell.i1)=0 v(x19.xcell.i2)={vdd} v(x19.xcell.i3)=0 v(x19.xcell.i4)={vdd}

.control
save v(VDD) v(x0.xcell.i1) v(x0.xcell.i2) v(x0.xcell.i3) v(x0.xcell.i4) v(x1.xcell.i1) v(x1.xcell.i2) v(x1.xcell.i3) v(x1.xcell.i4) v(x2.xcell.i1) v(x2.xcell.i2) v(x2.xcell.i3) v(x2.xcell.i4) v(x3.xcell.i1) v(x3.xcell.i2) v(x3.xcell.i3) v(x3.xcell.i4) v(x4.xcell.i1) v(x4.xcell.i2) v(x4.xcell.i3) v(x4.xcell.i4) v(x5.xcell.i1) v(x5.xcell.i2) v(x5.xcell.i3) v(x5.xcell.i4) v(x6.xcell.i1) v(x6.xcell.i2) v(x6.xcell.i3) v(x6.xcell.i4) v(x7.xcell.i1) v(x7.xcell.i2) v(x7.xcell.i3) v(x7.xcell.i4) v(x8.xcell.i1) v(x8.xcell.i2) v(x8.xcell.i3) v(x8.xcell.i4) v(x9.xcell.i1) v(x9.xcell.i2) v(x9.xcell.i3) v(x9.xcell.i4) v(x10.xcell.i1) v(x10.xcell.i2) v(x10.xcell.i3) v(x10.xcell.i4) v(x11.xcell.i1) v(x11.xcell.i2) v(x11.xcell.i3) v(x11.xcell.i4) v(x12.xcell.i1) v(x12.xcell.i2) v(x12.xcell.i3) v(x12.xcell.i4) v(x13.xcell.i1) v(x13.xcell.i2) v(x13.xcell.i3) v(x13.xcell.i4) v(x14.xcell.i1) v(x14.xcell.i2) v(x14.xcell.i3) v(x14.xcell.i4) v(x15.xcell.i1) v(x15.xcell.i2) v(x15.xcell.i3) v(x15.xcell.i4) v(x16.xcell.i1) v(x16.xcell.i2) v(x16.xcell.i3) v(x16.xcell.i4) v(x17.xcell.i1) v(x17.xcell.i2) v(x17.xcell.i3) v(x17.xcell.i4) v(x18.xcell.i1) v(x18.xcell.i2) v(x18.xcell.i3) v(x18.xcell.i4) v(x19.xcell.i1) v(x19.xcell.i2) v(x19.xcell.i3) v(x19.xcell.i4)
tran 1p 21n 0 5p
let supply = v(VDD)[0]
let tstrike = 1n

* RECOVERY PER CASE
* A case is out of band while any node is more than 10% of VDD from its stored level. Its recovery time is
* the last time it was out of band, and it is lost when it is still out at the end, 20 ns after the strike.
let snu_worst = 0
let dnu_count = 0
let other_count = 0
let case = 0
while case < 20
  let stored = 0
  if case < 4
    let stored = 1
  end
  if case = 8 or case = 9
    let stored = 1
  end
  if case >= 12 and case < 16
    let stored = 1
  end
  let odd = 1 - stored
  set n = $&case
  let out = abs(v(x{$n}.xcell.i1) - stored*supply) gt 0.1*supply
  let out = out or (abs(v(x{$n}.xcell.i2) - odd*supply) gt 0.1*supply)
  let out = out or (abs(v(x{$n}.xcell.i3) - stored*supply) gt 0.1*supply)
  let out = out or (abs(v(x{$n}.xcell.i4) - odd*supply) gt 0.1*supply)
  let before = out[1]
  let lost = out[length(out)-1]
  let recovery = vecmax(out*time) - tstrike
  if recovery < 0
    let recovery = 0
  end
  if before > 0
    echo case $n was not in its stored state before the strike
    let lost = 1
    let recovery = 20n
  end
  let recovery_ps = recovery*1e12
  echo case $n stored $&stored recovery_ps $&recovery_ps lost $&lost
  if case < 8
    let snu_worst = max(snu_worst, recovery)
  end
  if case >= 8 and case < 12
    let dnu_count = dnu_count + lost
  end
  if case >= 12
    let other_count = other_count + lost
  end
  let case = case + 1
end

let snu_ns = snu_worst*1e9
let dnu_lost = dnu_count
let other_pairs_lost = other_count
print snu_ns dnu_lost other_pairs_lost
.endc
.end

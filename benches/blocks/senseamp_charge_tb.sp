sense amplifier charge per read, SAE load and bitline load
VDD VDD 0 {vdd}
VSS VSS 0 0
.param split=0.25
.csparam split_cs={split}

* AMPLIFIER SUPPLY
* The amplifier has a supply of its own, so that its charge excludes the SAE driver and the Q load inverter.
VDDSA VDDSA 0 {vdd}

* SAE DRIVER
* Two reads in 50 MHz cycles, SAE high for two 2.5 ns phases in each.
VSAE SAE_SRC 0 pwl(0 0 5n 0 5.05n {vdd} 10n {vdd} 10.05n 0 25n 0 25.05n {vdd} 30n {vdd} 30.05n 0)
RSAE SAE_SRC SAE_IN 100
XBSAE SAE_DRV SAE_IN VDD VSS sg13g2_buf_8
XCSAE SAE_DRV VSS cparasitic c=19f
XCSAE15 SAE_DRV VSS cparasitic c=53f
VMSAE SAE_DRV SAE 0

* BITLINES
* BL falls by the split before the first SAE pulse (a read of 1) and BLB before the second (a read
* of 0). Both return to VDD in the precharge phase.
VBL BL 0 pwl(0 {vdd} 2n {vdd} 4n {vdd - split} 12n {vdd - split} 14n {vdd} 40n {vdd})
VBLB BLB 0 pwl(0 {vdd} 22n {vdd} 24n {vdd - split} 32n {vdd - split} 34n {vdd} 40n {vdd})
XSA BL BLB SAE Q VDDSA VSS senseamp
XLQ QL Q VDD VSS sg13g2_inv_1
XCQ Q VSS cparasitic c=8f
.ic v(Q)=0 v(xsa.latch)=0 v(xsa.latch_b)={vdd}

.option method=gear
.control
save v(Q) v(VDD) i(VDDSA) i(VMSAE) i(VBL)
tran 5p 40n 0 20p
let supply = v(VDD)[0]
set supply = $&supply

* CHARGE
* Q rises in the first read and falls in the second, so the amplifier ends where it began.
meas tran q_supply integ i(VDDSA) from=1n to=40n
meas tran q_sae integ i(VMSAE) from=4.5n to=8n
meas tran q_develop integ i(VBL) from=1.5n to=4.5n
meas tran q_after_one find v(Q) at=20n
meas tran q_after_zero find v(Q) at=39.9n
let q_read_fc = -1e15*q_supply/2
let c_sae_ff = 1e15*q_sae/$supply
let c_bl_ff = 1e15*q_develop/split_cs
let read_errors = (q_after_one lt 0.9*$supply) + (q_after_zero gt 0.1*$supply)
print q_read_fc c_sae_ff c_bl_ff read_errors
.endc
.end

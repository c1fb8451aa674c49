read static noise margin of the cell under mismatch, wordline high and bitlines at VDD
* Written by benches/make_decks.py from cells/rhbd10t.spice; edit that script, not this deck.

* The cell's devices are copied so that a source can sit in series with every storage gate.
* The two data values are held by two cells, each with a mismatch draw of its own.
.subckt rhbd10t_noise_1 BL BLB WL VDDC VDD VSS NOISE
EXP1 GXP1 I4 NOISE 0 1
XP1 I1 GXP1 VDDC VDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
EXN1 GXN1 I2 NOISE 0 1
XN1 I1 GXN1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
EXP3 GXP3 I4 NOISE 0 1
XP3 I3 GXP3 VDD VDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
EXN3 GXN3 I2 NOISE 0 1
XN3 I3 GXN3 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
EXP2 GXP2 I1 NOISE 0 -1
XP2 I2 GXP2 VDD VDD sg13_lv_pmos w=7u l=0.13u ad=2.38p as=2.38p pd=14.7u ps=14.7u
EXN2 GXN2 I3 NOISE 0 -1
XN2 I2 GXN2 VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
EXP4 GXP4 I1 NOISE 0 -1
XP4 I4 GXP4 VDDC VDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
EXN4 GXN4 I3 NOISE 0 -1
XN4 I4 GXN4 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XN5 BLB WL I1 VSS sg13_lv_nmos w=3u l=0.13u ad=0.57p as=1.02p pd=3.76u ps=7.36u
XN6 BL WL I4 VSS sg13_lv_nmos w=3u l=0.13u ad=0.57p as=1.02p pd=3.76u ps=7.36u
.ends rhbd10t_noise_1
.subckt rhbd10t_noise_0 BL BLB WL VDDC VDD VSS NOISE
EXP1 GXP1 I4 NOISE 0 -1
XP1 I1 GXP1 VDDC VDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
EXN1 GXN1 I2 NOISE 0 -1
XN1 I1 GXN1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
EXP3 GXP3 I4 NOISE 0 -1
XP3 I3 GXP3 VDD VDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
EXN3 GXN3 I2 NOISE 0 -1
XN3 I3 GXN3 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
EXP2 GXP2 I1 NOISE 0 1
XP2 I2 GXP2 VDD VDD sg13_lv_pmos w=7u l=0.13u ad=2.38p as=2.38p pd=14.7u ps=14.7u
EXN2 GXN2 I3 NOISE 0 1
XN2 I2 GXN2 VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
EXP4 GXP4 I1 NOISE 0 1
XP4 I4 GXP4 VDDC VDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
EXN4 GXN4 I3 NOISE 0 1
XN4 I4 GXN4 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XN5 BLB WL I1 VSS sg13_lv_nmos w=3u l=0.13u ad=0.57p as=1.02p pd=3.76u ps=7.36u
XN6 BL WL I4 VSS sg13_lv_nmos w=3u l=0.13u ad=0.57p as=1.02p pd=3.76u ps=7.36u
.ends rhbd10t_noise_0

VDD VDD 0 {vdd}
VNOISE NOISE 0 0
* The row header is on in a read, so the rail sits at VDD.
XONE VDD VDD VDD VDD VDD 0 NOISE rhbd10t_noise_1
XZERO VDD VDD VDD VDD VDD 0 NOISE rhbd10t_noise_0
.nodeset v(xone.i1)={vdd} v(xone.i3)={vdd} v(xone.i2)=0 v(xone.i4)=0
.nodeset v(xzero.i1)=0 v(xzero.i3)=0 v(xzero.i2)={vdd} v(xzero.i4)={vdd}

.control
save v(VDD) v(xone.i1) v(xzero.i1)
op
let supply = v(VDD)
* Both cells must start in their states, or the sweep measures nothing. A read lifts the low
* node by over a tenth of VDD at ss, so the state is judged at mid-supply.
let started = (v(xone.i1) gt 0.5*supply) and (v(xzero.i1) lt 0.5*supply)
set supply = $&supply
set started = $&started
dc VNOISE 0 0.8 0.001
meas dc one_flip when v(xone.i1)=0.5*$supply fall=1
meas dc zero_flip when v(xzero.i1)=0.5*$supply rise=1
let snm_mv = 1000*min(one_flip, zero_flip)
if $started = 0
  let snm_mv = 0
end
print snm_mv
.endc
.end

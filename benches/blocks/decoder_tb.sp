decoder testbench, rows 0 5 10 15 with wordline loads

.param waccess=2u
VDD VDD 0 {vdd}
VDEC VDD VDD_DEC 0

* ACCESS DEVICE LOAD
.subckt access_gates WL BIAS VSS
XN0 BIAS WL BIAS VSS sg13_lv_nmos w={waccess} l=0.13u ad={waccess*0.34u} as={waccess*0.34u} pd={2*(waccess+0.34u)} ps={2*(waccess+0.34u)}
XN1 BIAS WL BIAS VSS sg13_lv_nmos w={waccess} l=0.13u ad={waccess*0.34u} as={waccess*0.34u} pd={2*(waccess+0.34u)} ps={2*(waccess+0.34u)}
XN2 BIAS WL BIAS VSS sg13_lv_nmos w={waccess} l=0.13u ad={waccess*0.34u} as={waccess*0.34u} pd={2*(waccess+0.34u)} ps={2*(waccess+0.34u)}
XN3 BIAS WL BIAS VSS sg13_lv_nmos w={waccess} l=0.13u ad={waccess*0.34u} as={waccess*0.34u} pd={2*(waccess+0.34u)} ps={2*(waccess+0.34u)}
XN4 BIAS WL BIAS VSS sg13_lv_nmos w={waccess} l=0.13u ad={waccess*0.34u} as={waccess*0.34u} pd={2*(waccess+0.34u)} ps={2*(waccess+0.34u)}
XN5 BIAS WL BIAS VSS sg13_lv_nmos w={waccess} l=0.13u ad={waccess*0.34u} as={waccess*0.34u} pd={2*(waccess+0.34u)} ps={2*(waccess+0.34u)}
XN6 BIAS WL BIAS VSS sg13_lv_nmos w={waccess} l=0.13u ad={waccess*0.34u} as={waccess*0.34u} pd={2*(waccess+0.34u)} ps={2*(waccess+0.34u)}
XN7 BIAS WL BIAS VSS sg13_lv_nmos w={waccess} l=0.13u ad={waccess*0.34u} as={waccess*0.34u} pd={2*(waccess+0.34u)} ps={2*(waccess+0.34u)}
.ends access_gates

.subckt row_load WL BIAS VSS
XG0 WL BIAS VSS access_gates
XG1 WL BIAS VSS access_gates
XG2 WL BIAS VSS access_gates
XG3 WL BIAS VSS access_gates
XCW WL VSS cparasitic c=19f
.ends row_load

* STIMULUS
* rows 0, 5, 10, 15, then back to 0 with WLEN low
VA0 S0 0 PWL(0 0 15n 0 15.05n {vdd} 35n {vdd} 35.05n 0 55n 0 55.05n {vdd} 75n {vdd} 75.05n 0)
VA1 S1 0 PWL(0 0 35n 0 35.05n {vdd} 75n {vdd} 75.05n 0)
VA2 S2 0 PWL(0 0 15n 0 15.05n {vdd} 35n {vdd} 35.05n 0 55n 0 55.05n {vdd} 75n {vdd} 75.05n 0)
VA3 S3 0 PWL(0 0 35n 0 35.05n {vdd} 75n {vdd} 75.05n 0)
VEN SEN 0 PULSE(0 {vdd} 5n 50p 50p 2.45n 20n 4)
RA0 S0 B0 100
XBA0 A0 B0 VDD 0 sg13g2_buf_1
RA1 S1 B1 100
XBA1 A1 B1 VDD 0 sg13g2_buf_1
RA2 S2 B2 100
XBA2 A2 B2 VDD 0 sg13g2_buf_1
RA3 S3 B3 100
XBA3 A3 B3 VDD 0 sg13g2_buf_1
REN SEN BEN 100
XBEN WLEN BEN VDD 0 sg13g2_buf_4

* DECODER AND ROWS
XDEC A0 A1 A2 A3 WLEN 0 0 RWL WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD_DEC 0 decoder
XL0 WL0 VDD 0 row_load
XL1 WL1 VDD 0 row_load
XL2 WL2 VDD 0 row_load
XL3 WL3 VDD 0 row_load
XL4 WL4 VDD 0 row_load
XL5 WL5 VDD 0 row_load
XL6 WL6 VDD 0 row_load
XL7 WL7 VDD 0 row_load
XL8 WL8 VDD 0 row_load
XL9 WL9 VDD 0 row_load
XL10 WL10 VDD 0 row_load
XL11 WL11 VDD 0 row_load
XL12 WL12 VDD 0 row_load
XL13 WL13 VDD 0 row_load
XL14 WL14 VDD 0 row_load
XL15 WL15 VDD 0 row_load

.control
save v(vdd) v(wlen) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15) i(vdec)
tran 5p 85n 0 5p
meas tran vsupply find v(vdd) at=1n
let vmid = vsupply/2
let vlow = 0.1*vsupply
let vhigh = 0.9*vsupply
meas tran wl_delay_s trig v(wlen) val=vmid rise=4 targ v(wl15) val=vmid rise=1
meas tran wl_fall_s trig v(wlen) val=vmid fall=4 targ v(wl15) val=vmid fall=1
meas tran wl_rise_s trig v(wl15) val=vlow rise=1 targ v(wl15) val=vhigh rise=1
meas tran wl_high_v max v(wl15) from=65n to=70n
meas tran wl0_delay_s trig v(wlen) val=vmid rise=1 targ v(wl0) val=vmid rise=1
meas tran wl5_delay_s trig v(wlen) val=vmid rise=2 targ v(wl5) val=vmid rise=1
meas tran wl10_delay_s trig v(wlen) val=vmid rise=3 targ v(wl10) val=vmid rise=1

* unselected peaks
meas tran peak0b max v(wl0) from=15n to=85n
meas tran peak1 max v(wl1) from=0 to=85n
meas tran peak2 max v(wl2) from=0 to=85n
meas tran peak3 max v(wl3) from=0 to=85n
meas tran peak4 max v(wl4) from=0 to=85n
meas tran peak5a max v(wl5) from=0 to=20n
meas tran peak5b max v(wl5) from=35n to=85n
meas tran peak6 max v(wl6) from=0 to=85n
meas tran peak7 max v(wl7) from=0 to=85n
meas tran peak8 max v(wl8) from=0 to=85n
meas tran peak9 max v(wl9) from=0 to=85n
meas tran peak10a max v(wl10) from=0 to=40n
meas tran peak10b max v(wl10) from=55n to=85n
meas tran peak11 max v(wl11) from=0 to=85n
meas tran peak12 max v(wl12) from=0 to=85n
meas tran peak13 max v(wl13) from=0 to=85n
meas tran peak14 max v(wl14) from=0 to=85n
meas tran peak15a max v(wl15) from=0 to=60n
meas tran peak15b max v(wl15) from=75n to=85n
let unselected_peak_v = peak0b
if peak1 > unselected_peak_v
  let unselected_peak_v = peak1
end
if peak2 > unselected_peak_v
  let unselected_peak_v = peak2
end
if peak3 > unselected_peak_v
  let unselected_peak_v = peak3
end
if peak4 > unselected_peak_v
  let unselected_peak_v = peak4
end
if peak5a > unselected_peak_v
  let unselected_peak_v = peak5a
end
if peak5b > unselected_peak_v
  let unselected_peak_v = peak5b
end
if peak6 > unselected_peak_v
  let unselected_peak_v = peak6
end
if peak7 > unselected_peak_v
  let unselected_peak_v = peak7
end
if peak8 > unselected_peak_v
  let unselected_peak_v = peak8
end
if peak9 > unselected_peak_v
  let unselected_peak_v = peak9
end
if peak10a > unselected_peak_v
  let unselected_peak_v = peak10a
end
if peak10b > unselected_peak_v
  let unselected_peak_v = peak10b
end
if peak11 > unselected_peak_v
  let unselected_peak_v = peak11
end
if peak12 > unselected_peak_v
  let unselected_peak_v = peak12
end
if peak13 > unselected_peak_v
  let unselected_peak_v = peak13
end
if peak14 > unselected_peak_v
  let unselected_peak_v = peak14
end
if peak15a > unselected_peak_v
  let unselected_peak_v = peak15a
end
if peak15b > unselected_peak_v
  let unselected_peak_v = peak15b
end

let wl_delay_ns = wl_delay_s*1e9
let wl_fall_ns = wl_fall_s*1e9
let wl_rise_ns = wl_rise_s*1e9
let wl_delay_worst_ns = wl_delay_ns
if wl0_delay_s*1e9 > wl_delay_worst_ns
  let wl_delay_worst_ns = wl0_delay_s*1e9
end
if wl5_delay_s*1e9 > wl_delay_worst_ns
  let wl_delay_worst_ns = wl5_delay_s*1e9
end
if wl10_delay_s*1e9 > wl_delay_worst_ns
  let wl_delay_worst_ns = wl10_delay_s*1e9
end
print wl_delay_ns wl_fall_ns wl_rise_ns wl_delay_worst_ns wl_high_v unselected_peak_v

* standby, WLEN low
op
let standby_na = i(vdec)*1e9
print standby_na
.endc
.end

sequencer at transistor level: delays and supply power for a read and a write
.include build/sequencer/sequencer.spice

VDD VDD 0 {vdd}
VIO VIO 0 {vdd}

* INPUT DRIVERS
VCLK400 CLK400_SRC 0 pulse(0 {vdd} 0 50p 50p 1.2n 2.5n)
RCLK400 CLK400_SRC CLK400_IN 100
XCLK400 CLK400 CLK400_IN VIO 0 sg13g2_buf_4
VCLK50 CLK50_SRC 0 pulse(0 {vdd} 10n 50p 50p 9.95n 20n)
RCLK50 CLK50_SRC CLK50_IN 100
XCLK50 CLK50 CLK50_IN VIO 0 sg13g2_buf_4
VRST RST_SRC 0 pwl(0 0 3.3n 0 3.35n {vdd})
RRST RST_SRC RST_IN 100
XRST RST_N RST_IN VIO 0 sg13g2_buf_1
VCE CE_SRC 0 pwl(0 0 9n 0 9.05n {vdd})
RCE CE_SRC CE_IN 100
XCE CE CE_IN VIO 0 sg13g2_buf_1
VWE WE_SRC 0 pulse(0 {vdd} 49n 50p 50p 10.95n 40n)
RWE WE_SRC WE_IN 100
XWE WE WE_IN VIO 0 sg13g2_buf_1

XSEQ CLK400 CLK50 RST_N CE WE PRE_B WLEN SAE WEN VDD 0 sequencer

* COLUMN DRIVER LOADS
XLPRE PRE_B_COL PRE_B VIO 0 sg13g2_buf_16
XLWL WLEN_COL WLEN VIO 0 sg13g2_buf_4
XLSAE SAE_COL SAE VIO 0 sg13g2_buf_16
XLWEN WEN_COL WEN VIO 0 sg13g2_buf_8

.control
save CLK400 CLK50 PRE_B WLEN SAE WEN VDD i(VDD)
tran 10p 110n 0 20p
rusage trantime traniter tranpoints

let half = 0.5 * v(VDD)[0]

* READ AT 30 NS
meas tran pre_b_rise_ns trig v(CLK400) val=$&half rise=13 targ v(PRE_B) val=$&half rise=1
meas tran wlen_rise_ns trig v(CLK400) val=$&half rise=13 targ v(WLEN) val=$&half rise=1
meas tran wlen_fall_ns trig v(CLK400) val=$&half rise=14 targ v(WLEN) val=$&half fall=1
meas tran sae_rise_ns trig v(CLK400) val=$&half rise=14 targ v(SAE) val=$&half rise=1
meas tran sae_fall_ns trig v(CLK400) val=$&half rise=16 targ v(SAE) val=$&half fall=1
meas tran pre_b_fall_ns trig v(CLK400) val=$&half rise=16 targ v(PRE_B) val=$&half fall=1

* WRITE AT 50 NS
meas tran wen_rise_ns trig v(CLK400) val=$&half rise=21 targ v(WEN) val=$&half rise=1
meas tran wlen_write_fall_ns trig v(CLK400) val=$&half rise=24 targ v(WLEN) val=$&half fall=2
meas tran wen_fall_ns trig v(CLK400) val=$&half rise=25 targ v(WEN) val=$&half fall=1
meas tran pre_b_write_fall_ns trig v(CLK400) val=$&half rise=25 targ v(PRE_B) val=$&half fall=2

* IDLE CYCLE AND GLITCHES
meas tran idle_wlen_max max v(WLEN) from=10n to=30n
meas tran idle_sae_max max v(SAE) from=10n to=30n
meas tran idle_wen_max max v(WEN) from=10n to=50n
meas tran read_pre_b_min min v(PRE_B) from=31.2n to=37.4n
meas tran write_pre_b_min min v(PRE_B) from=51.2n to=59.9n
meas tran write_wen_min min v(WEN) from=51.2n to=59.9n
meas tran precharge_wlen_max max v(WLEN) from=61n to=69.9n

* POWER OVER ONE READ AND ONE WRITE
meas tran seq_current avg i(VDD) from=30n to=70n
let seq_uw = -seq_current * v(VDD)[0] * 1e6
print seq_uw
.endc
.end

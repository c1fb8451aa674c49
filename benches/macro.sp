march test of the whole macro, checkerboard and inverse on every row
* Written by benches/make_decks.py; edit that script, not this deck.

* SEQUENCER RTL
* Icarus runs rtl/sequencer.sv in place of its gates, whose CLK400 activity would set most time steps.
* The sequencer's own output stage is a kit buffer, so the macro's control drivers see real edges.
.subckt sequencer CLK400 CLK50 RST_N CE WE PRE_B WLEN SAE WEN VDD VSS
AIN [RST_N CE WE] [RST_N_D CE_D WE_D] sequencer_in
ARTL [CLK400 CLK50 RST_N_D CE_D WE_D] [PRE_B_D WLEN_D SAE_D WEN_D] sequencer_rtl
AOUT [PRE_B_D WLEN_D SAE_D WEN_D] [PRE_B_A WLEN_A SAE_A WEN_A] sequencer_out
XOPRE PRE_B PRE_B_A VDD VSS sg13g2_buf_2
XOWLEN WLEN WLEN_A VDD VSS sg13g2_buf_2
XOSAE SAE SAE_A VDD VSS sg13g2_buf_2
XOWEN WEN WEN_A VDD VSS sg13g2_buf_2
.ends sequencer
.model sequencer_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12)
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer/sequencer_cosim.vvp"]
.model sequencer_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.include cells/baolatch.spice

* The bench's drivers and loads have a supply of their own, so VDD feeds the macro alone.
* VDDD is the macro's sequencer supply, tied to the same level.
VDD VDD 0 {vdd}
VDDD VDDD 0 {vdd}
VDRV VDRV 0 {vdd}

* CLOCKS AND RESET
VCLOCK_CONTROL CLOCK_CONTROL 0 0
ACLK400 CLOCK_CONTROL CLK400 clock_400
ACLK50 CLOCK_CONTROL CLK50 clock_50
.model clock_400 d_osc(cntl_array=[-1 1] freq_array=[400e6 400e6] duty_cycle=0.5 init_phase=180 rise_delay=1e-12 fall_delay=1e-12)
.model clock_50 d_osc(cntl_array=[-1 1] freq_array=[50e6 50e6] duty_cycle=0.5 init_phase=180 rise_delay=1e-12 fall_delay=1e-12)
VRST RST_SRC 0 pwl(0 0 25.0n 0 25.05n {vdd})

* INPUTS
VCE CE_SRC 0 pwl(0n 0 50.5n 0 50.55n {vdd} 1330.5n {vdd} 1330.55n 0 1360n 0)
VWE WE_SRC 0 pwl(0n 0 50.5n 0 50.55n {vdd} 370.5n {vdd} 370.55n 0 390.5n 0 390.55n {vdd} 410.5n {vdd} 410.55n 0 430.5n 0 430.55n {vdd} 450.5n {vdd} 450.55n 0 470.5n 0 470.55n {vdd} 490.5n {vdd} 490.55n 0 510.5n 0 510.55n {vdd} 530.5n {vdd} 530.55n 0 550.5n 0 550.55n {vdd} 570.5n {vdd} 570.55n 0 590.5n 0 590.55n {vdd} 610.5n {vdd} 610.55n 0 630.5n 0 630.55n {vdd} 650.5n {vdd} 650.55n 0 670.5n 0 670.55n {vdd} 690.5n {vdd} 690.55n 0 710.5n 0 710.55n {vdd} 730.5n {vdd} 730.55n 0 750.5n 0 750.55n {vdd} 770.5n {vdd} 770.55n 0 790.5n 0 790.55n {vdd} 810.5n {vdd} 810.55n 0 830.5n 0 830.55n {vdd} 850.5n {vdd} 850.55n 0 870.5n 0 870.55n {vdd} 890.5n {vdd} 890.55n 0 910.5n 0 910.55n {vdd} 930.5n {vdd} 930.55n 0 950.5n 0 950.55n {vdd} 970.5n {vdd} 970.55n 0 990.5n 0 990.55n {vdd} 1010.5n {vdd} 1010.55n 0 1360n 0)
VA0 A0_SRC 0 pwl(0n 0 70.5n 0 70.55n {vdd} 90.5n {vdd} 90.55n 0 110.5n 0 110.55n {vdd} 130.5n {vdd} 130.55n 0 150.5n 0 150.55n {vdd} 170.5n {vdd} 170.55n 0 190.5n 0 190.55n {vdd} 210.5n {vdd} 210.55n 0 230.5n 0 230.55n {vdd} 250.5n {vdd} 250.55n 0 270.5n 0 270.55n {vdd} 290.5n {vdd} 290.55n 0 310.5n 0 310.55n {vdd} 330.5n {vdd} 330.55n 0 350.5n 0 350.55n {vdd} 370.5n {vdd} 370.55n 0 410.5n 0 410.55n {vdd} 450.5n {vdd} 450.55n 0 490.5n 0 490.55n {vdd} 530.5n {vdd} 530.55n 0 570.5n 0 570.55n {vdd} 610.5n {vdd} 610.55n 0 650.5n 0 650.55n {vdd} 690.5n {vdd} 690.55n 0 730.5n 0 730.55n {vdd} 770.5n {vdd} 770.55n 0 810.5n 0 810.55n {vdd} 850.5n {vdd} 850.55n 0 890.5n 0 890.55n {vdd} 930.5n {vdd} 930.55n 0 970.5n 0 970.55n {vdd} 1030.5n {vdd} 1030.55n 0 1050.5n 0 1050.55n {vdd} 1070.5n {vdd} 1070.55n 0 1090.5n 0 1090.55n {vdd} 1110.5n {vdd} 1110.55n 0 1130.5n 0 1130.55n {vdd} 1150.5n {vdd} 1150.55n 0 1170.5n 0 1170.55n {vdd} 1190.5n {vdd} 1190.55n 0 1210.5n 0 1210.55n {vdd} 1230.5n {vdd} 1230.55n 0 1250.5n 0 1250.55n {vdd} 1270.5n {vdd} 1270.55n 0 1290.5n 0 1290.55n {vdd} 1310.5n {vdd} 1310.55n 0 1360n 0)
VA1 A1_SRC 0 pwl(0n 0 90.5n 0 90.55n {vdd} 130.5n {vdd} 130.55n 0 170.5n 0 170.55n {vdd} 210.5n {vdd} 210.55n 0 250.5n 0 250.55n {vdd} 290.5n {vdd} 290.55n 0 330.5n 0 330.55n {vdd} 370.5n {vdd} 370.55n 0 450.5n 0 450.55n {vdd} 530.5n {vdd} 530.55n 0 610.5n 0 610.55n {vdd} 690.5n {vdd} 690.55n 0 770.5n 0 770.55n {vdd} 850.5n {vdd} 850.55n 0 930.5n 0 930.55n {vdd} 1050.5n {vdd} 1050.55n 0 1090.5n 0 1090.55n {vdd} 1130.5n {vdd} 1130.55n 0 1170.5n 0 1170.55n {vdd} 1210.5n {vdd} 1210.55n 0 1250.5n 0 1250.55n {vdd} 1290.5n {vdd} 1290.55n 0 1360n 0)
VA2 A2_SRC 0 pwl(0n 0 130.5n 0 130.55n {vdd} 210.5n {vdd} 210.55n 0 290.5n 0 290.55n {vdd} 370.5n {vdd} 370.55n 0 530.5n 0 530.55n {vdd} 690.5n {vdd} 690.55n 0 850.5n 0 850.55n {vdd} 1090.5n {vdd} 1090.55n 0 1170.5n 0 1170.55n {vdd} 1250.5n {vdd} 1250.55n 0 1360n 0)
VA3 A3_SRC 0 pwl(0n 0 210.5n 0 210.55n {vdd} 370.5n {vdd} 370.55n 0 690.5n 0 690.55n {vdd} 1170.5n {vdd} 1170.55n 0 1360n 0)
VD0 D0_SRC 0 pwl(0n 0 70.5n 0 70.55n {vdd} 90.5n {vdd} 90.55n 0 110.5n 0 110.55n {vdd} 130.5n {vdd} 130.55n 0 150.5n 0 150.55n {vdd} 170.5n {vdd} 170.55n 0 190.5n 0 190.55n {vdd} 210.5n {vdd} 210.55n 0 230.5n 0 230.55n {vdd} 250.5n {vdd} 250.55n 0 270.5n 0 270.55n {vdd} 290.5n {vdd} 290.55n 0 310.5n 0 310.55n {vdd} 330.5n {vdd} 330.55n 0 350.5n 0 350.55n {vdd} 430.5n {vdd} 430.55n 0 470.5n 0 470.55n {vdd} 510.5n {vdd} 510.55n 0 550.5n 0 550.55n {vdd} 590.5n {vdd} 590.55n 0 630.5n 0 630.55n {vdd} 670.5n {vdd} 670.55n 0 710.5n 0 710.55n {vdd} 750.5n {vdd} 750.55n 0 790.5n 0 790.55n {vdd} 830.5n {vdd} 830.55n 0 870.5n 0 870.55n {vdd} 910.5n {vdd} 910.55n 0 950.5n 0 950.55n {vdd} 990.5n {vdd} 990.55n 0 1360n 0)
VD1 D1_SRC 0 pwl(0n 0 50.5n 0 50.55n {vdd} 70.5n {vdd} 70.55n 0 90.5n 0 90.55n {vdd} 110.5n {vdd} 110.55n 0 130.5n 0 130.55n {vdd} 150.5n {vdd} 150.55n 0 170.5n 0 170.55n {vdd} 190.5n {vdd} 190.55n 0 210.5n 0 210.55n {vdd} 230.5n {vdd} 230.55n 0 250.5n 0 250.55n {vdd} 270.5n {vdd} 270.55n 0 290.5n 0 290.55n {vdd} 310.5n {vdd} 310.55n 0 330.5n 0 330.55n {vdd} 350.5n {vdd} 350.55n 0 430.5n 0 430.55n {vdd} 470.5n {vdd} 470.55n 0 510.5n 0 510.55n {vdd} 550.5n {vdd} 550.55n 0 590.5n 0 590.55n {vdd} 630.5n {vdd} 630.55n 0 670.5n 0 670.55n {vdd} 710.5n {vdd} 710.55n 0 750.5n 0 750.55n {vdd} 790.5n {vdd} 790.55n 0 830.5n 0 830.55n {vdd} 870.5n {vdd} 870.55n 0 910.5n 0 910.55n {vdd} 950.5n {vdd} 950.55n 0 990.5n 0 990.55n {vdd} 1360n {vdd})
VD2 D2_SRC 0 pwl(0n 0 70.5n 0 70.55n {vdd} 90.5n {vdd} 90.55n 0 110.5n 0 110.55n {vdd} 130.5n {vdd} 130.55n 0 150.5n 0 150.55n {vdd} 170.5n {vdd} 170.55n 0 190.5n 0 190.55n {vdd} 210.5n {vdd} 210.55n 0 230.5n 0 230.55n {vdd} 250.5n {vdd} 250.55n 0 270.5n 0 270.55n {vdd} 290.5n {vdd} 290.55n 0 310.5n 0 310.55n {vdd} 330.5n {vdd} 330.55n 0 350.5n 0 350.55n {vdd} 430.5n {vdd} 430.55n 0 470.5n 0 470.55n {vdd} 510.5n {vdd} 510.55n 0 550.5n 0 550.55n {vdd} 590.5n {vdd} 590.55n 0 630.5n 0 630.55n {vdd} 670.5n {vdd} 670.55n 0 710.5n 0 710.55n {vdd} 750.5n {vdd} 750.55n 0 790.5n 0 790.55n {vdd} 830.5n {vdd} 830.55n 0 870.5n 0 870.55n {vdd} 910.5n {vdd} 910.55n 0 950.5n 0 950.55n {vdd} 990.5n {vdd} 990.55n 0 1360n 0)
VD3 D3_SRC 0 pwl(0n 0 50.5n 0 50.55n {vdd} 70.5n {vdd} 70.55n 0 90.5n 0 90.55n {vdd} 110.5n {vdd} 110.55n 0 130.5n 0 130.55n {vdd} 150.5n {vdd} 150.55n 0 170.5n 0 170.55n {vdd} 190.5n {vdd} 190.55n 0 210.5n 0 210.55n {vdd} 230.5n {vdd} 230.55n 0 250.5n 0 250.55n {vdd} 270.5n {vdd} 270.55n 0 290.5n 0 290.55n {vdd} 310.5n {vdd} 310.55n 0 330.5n 0 330.55n {vdd} 350.5n {vdd} 350.55n 0 430.5n 0 430.55n {vdd} 470.5n {vdd} 470.55n 0 510.5n 0 510.55n {vdd} 550.5n {vdd} 550.55n 0 590.5n 0 590.55n {vdd} 630.5n {vdd} 630.55n 0 670.5n 0 670.55n {vdd} 710.5n {vdd} 710.55n 0 750.5n 0 750.55n {vdd} 790.5n {vdd} 790.55n 0 830.5n 0 830.55n {vdd} 870.5n {vdd} 870.55n 0 910.5n 0 910.55n {vdd} 950.5n {vdd} 950.55n 0 990.5n 0 990.55n {vdd} 1360n {vdd})
VD4 D4_SRC 0 pwl(0n 0 70.5n 0 70.55n {vdd} 90.5n {vdd} 90.55n 0 110.5n 0 110.55n {vdd} 130.5n {vdd} 130.55n 0 150.5n 0 150.55n {vdd} 170.5n {vdd} 170.55n 0 190.5n 0 190.55n {vdd} 210.5n {vdd} 210.55n 0 230.5n 0 230.55n {vdd} 250.5n {vdd} 250.55n 0 270.5n 0 270.55n {vdd} 290.5n {vdd} 290.55n 0 310.5n 0 310.55n {vdd} 330.5n {vdd} 330.55n 0 350.5n 0 350.55n {vdd} 430.5n {vdd} 430.55n 0 470.5n 0 470.55n {vdd} 510.5n {vdd} 510.55n 0 550.5n 0 550.55n {vdd} 590.5n {vdd} 590.55n 0 630.5n 0 630.55n {vdd} 670.5n {vdd} 670.55n 0 710.5n 0 710.55n {vdd} 750.5n {vdd} 750.55n 0 790.5n 0 790.55n {vdd} 830.5n {vdd} 830.55n 0 870.5n 0 870.55n {vdd} 910.5n {vdd} 910.55n 0 950.5n 0 950.55n {vdd} 990.5n {vdd} 990.55n 0 1360n 0)
VD5 D5_SRC 0 pwl(0n 0 50.5n 0 50.55n {vdd} 70.5n {vdd} 70.55n 0 90.5n 0 90.55n {vdd} 110.5n {vdd} 110.55n 0 130.5n 0 130.55n {vdd} 150.5n {vdd} 150.55n 0 170.5n 0 170.55n {vdd} 190.5n {vdd} 190.55n 0 210.5n 0 210.55n {vdd} 230.5n {vdd} 230.55n 0 250.5n 0 250.55n {vdd} 270.5n {vdd} 270.55n 0 290.5n 0 290.55n {vdd} 310.5n {vdd} 310.55n 0 330.5n 0 330.55n {vdd} 350.5n {vdd} 350.55n 0 430.5n 0 430.55n {vdd} 470.5n {vdd} 470.55n 0 510.5n 0 510.55n {vdd} 550.5n {vdd} 550.55n 0 590.5n 0 590.55n {vdd} 630.5n {vdd} 630.55n 0 670.5n 0 670.55n {vdd} 710.5n {vdd} 710.55n 0 750.5n 0 750.55n {vdd} 790.5n {vdd} 790.55n 0 830.5n 0 830.55n {vdd} 870.5n {vdd} 870.55n 0 910.5n 0 910.55n {vdd} 950.5n {vdd} 950.55n 0 990.5n 0 990.55n {vdd} 1360n {vdd})
VD6 D6_SRC 0 pwl(0n 0 70.5n 0 70.55n {vdd} 90.5n {vdd} 90.55n 0 110.5n 0 110.55n {vdd} 130.5n {vdd} 130.55n 0 150.5n 0 150.55n {vdd} 170.5n {vdd} 170.55n 0 190.5n 0 190.55n {vdd} 210.5n {vdd} 210.55n 0 230.5n 0 230.55n {vdd} 250.5n {vdd} 250.55n 0 270.5n 0 270.55n {vdd} 290.5n {vdd} 290.55n 0 310.5n 0 310.55n {vdd} 330.5n {vdd} 330.55n 0 350.5n 0 350.55n {vdd} 430.5n {vdd} 430.55n 0 470.5n 0 470.55n {vdd} 510.5n {vdd} 510.55n 0 550.5n 0 550.55n {vdd} 590.5n {vdd} 590.55n 0 630.5n 0 630.55n {vdd} 670.5n {vdd} 670.55n 0 710.5n 0 710.55n {vdd} 750.5n {vdd} 750.55n 0 790.5n 0 790.55n {vdd} 830.5n {vdd} 830.55n 0 870.5n 0 870.55n {vdd} 910.5n {vdd} 910.55n 0 950.5n 0 950.55n {vdd} 990.5n {vdd} 990.55n 0 1360n 0)
VD7 D7_SRC 0 pwl(0n 0 50.5n 0 50.55n {vdd} 70.5n {vdd} 70.55n 0 90.5n 0 90.55n {vdd} 110.5n {vdd} 110.55n 0 130.5n 0 130.55n {vdd} 150.5n {vdd} 150.55n 0 170.5n 0 170.55n {vdd} 190.5n {vdd} 190.55n 0 210.5n 0 210.55n {vdd} 230.5n {vdd} 230.55n 0 250.5n 0 250.55n {vdd} 270.5n {vdd} 270.55n 0 290.5n 0 290.55n {vdd} 310.5n {vdd} 310.55n 0 330.5n 0 330.55n {vdd} 350.5n {vdd} 350.55n 0 430.5n 0 430.55n {vdd} 470.5n {vdd} 470.55n 0 510.5n 0 510.55n {vdd} 550.5n {vdd} 550.55n 0 590.5n 0 590.55n {vdd} 630.5n {vdd} 630.55n 0 670.5n 0 670.55n {vdd} 710.5n {vdd} 710.55n 0 750.5n 0 750.55n {vdd} 790.5n {vdd} 790.55n 0 830.5n 0 830.55n {vdd} 870.5n {vdd} 870.55n 0 910.5n 0 910.55n {vdd} 950.5n {vdd} 950.55n 0 990.5n 0 990.55n {vdd} 1360n {vdd})
VD8 D8_SRC 0 pwl(0n 0 70.5n 0 70.55n {vdd} 90.5n {vdd} 90.55n 0 110.5n 0 110.55n {vdd} 130.5n {vdd} 130.55n 0 150.5n 0 150.55n {vdd} 170.5n {vdd} 170.55n 0 190.5n 0 190.55n {vdd} 210.5n {vdd} 210.55n 0 230.5n 0 230.55n {vdd} 250.5n {vdd} 250.55n 0 270.5n 0 270.55n {vdd} 290.5n {vdd} 290.55n 0 310.5n 0 310.55n {vdd} 330.5n {vdd} 330.55n 0 350.5n 0 350.55n {vdd} 430.5n {vdd} 430.55n 0 470.5n 0 470.55n {vdd} 510.5n {vdd} 510.55n 0 550.5n 0 550.55n {vdd} 590.5n {vdd} 590.55n 0 630.5n 0 630.55n {vdd} 670.5n {vdd} 670.55n 0 710.5n 0 710.55n {vdd} 750.5n {vdd} 750.55n 0 790.5n 0 790.55n {vdd} 830.5n {vdd} 830.55n 0 870.5n 0 870.55n {vdd} 910.5n {vdd} 910.55n 0 950.5n 0 950.55n {vdd} 990.5n {vdd} 990.55n 0 1360n 0)
VD9 D9_SRC 0 pwl(0n 0 50.5n 0 50.55n {vdd} 70.5n {vdd} 70.55n 0 90.5n 0 90.55n {vdd} 110.5n {vdd} 110.55n 0 130.5n 0 130.55n {vdd} 150.5n {vdd} 150.55n 0 170.5n 0 170.55n {vdd} 190.5n {vdd} 190.55n 0 210.5n 0 210.55n {vdd} 230.5n {vdd} 230.55n 0 250.5n 0 250.55n {vdd} 270.5n {vdd} 270.55n 0 290.5n 0 290.55n {vdd} 310.5n {vdd} 310.55n 0 330.5n 0 330.55n {vdd} 350.5n {vdd} 350.55n 0 430.5n 0 430.55n {vdd} 470.5n {vdd} 470.55n 0 510.5n 0 510.55n {vdd} 550.5n {vdd} 550.55n 0 590.5n 0 590.55n {vdd} 630.5n {vdd} 630.55n 0 670.5n 0 670.55n {vdd} 710.5n {vdd} 710.55n 0 750.5n 0 750.55n {vdd} 790.5n {vdd} 790.55n 0 830.5n 0 830.55n {vdd} 870.5n {vdd} 870.55n 0 910.5n 0 910.55n {vdd} 950.5n {vdd} 950.55n 0 990.5n 0 990.55n {vdd} 1360n {vdd})
VD10 D10_SRC 0 pwl(0n 0 70.5n 0 70.55n {vdd} 90.5n {vdd} 90.55n 0 110.5n 0 110.55n {vdd} 130.5n {vdd} 130.55n 0 150.5n 0 150.55n {vdd} 170.5n {vdd} 170.55n 0 190.5n 0 190.55n {vdd} 210.5n {vdd} 210.55n 0 230.5n 0 230.55n {vdd} 250.5n {vdd} 250.55n 0 270.5n 0 270.55n {vdd} 290.5n {vdd} 290.55n 0 310.5n 0 310.55n {vdd} 330.5n {vdd} 330.55n 0 350.5n 0 350.55n {vdd} 430.5n {vdd} 430.55n 0 470.5n 0 470.55n {vdd} 510.5n {vdd} 510.55n 0 550.5n 0 550.55n {vdd} 590.5n {vdd} 590.55n 0 630.5n 0 630.55n {vdd} 670.5n {vdd} 670.55n 0 710.5n 0 710.55n {vdd} 750.5n {vdd} 750.55n 0 790.5n 0 790.55n {vdd} 830.5n {vdd} 830.55n 0 870.5n 0 870.55n {vdd} 910.5n {vdd} 910.55n 0 950.5n 0 950.55n {vdd} 990.5n {vdd} 990.55n 0 1360n 0)
VD11 D11_SRC 0 pwl(0n 0 50.5n 0 50.55n {vdd} 70.5n {vdd} 70.55n 0 90.5n 0 90.55n {vdd} 110.5n {vdd} 110.55n 0 130.5n 0 130.55n {vdd} 150.5n {vdd} 150.55n 0 170.5n 0 170.55n {vdd} 190.5n {vdd} 190.55n 0 210.5n 0 210.55n {vdd} 230.5n {vdd} 230.55n 0 250.5n 0 250.55n {vdd} 270.5n {vdd} 270.55n 0 290.5n 0 290.55n {vdd} 310.5n {vdd} 310.55n 0 330.5n 0 330.55n {vdd} 350.5n {vdd} 350.55n 0 430.5n 0 430.55n {vdd} 470.5n {vdd} 470.55n 0 510.5n 0 510.55n {vdd} 550.5n {vdd} 550.55n 0 590.5n 0 590.55n {vdd} 630.5n {vdd} 630.55n 0 670.5n 0 670.55n {vdd} 710.5n {vdd} 710.55n 0 750.5n 0 750.55n {vdd} 790.5n {vdd} 790.55n 0 830.5n 0 830.55n {vdd} 870.5n {vdd} 870.55n 0 910.5n 0 910.55n {vdd} 950.5n {vdd} 950.55n 0 990.5n 0 990.55n {vdd} 1360n {vdd})
VD12 D12_SRC 0 pwl(0n 0 70.5n 0 70.55n {vdd} 90.5n {vdd} 90.55n 0 110.5n 0 110.55n {vdd} 130.5n {vdd} 130.55n 0 150.5n 0 150.55n {vdd} 170.5n {vdd} 170.55n 0 190.5n 0 190.55n {vdd} 210.5n {vdd} 210.55n 0 230.5n 0 230.55n {vdd} 250.5n {vdd} 250.55n 0 270.5n 0 270.55n {vdd} 290.5n {vdd} 290.55n 0 310.5n 0 310.55n {vdd} 330.5n {vdd} 330.55n 0 350.5n 0 350.55n {vdd} 430.5n {vdd} 430.55n 0 470.5n 0 470.55n {vdd} 510.5n {vdd} 510.55n 0 550.5n 0 550.55n {vdd} 590.5n {vdd} 590.55n 0 630.5n 0 630.55n {vdd} 670.5n {vdd} 670.55n 0 710.5n 0 710.55n {vdd} 750.5n {vdd} 750.55n 0 790.5n 0 790.55n {vdd} 830.5n {vdd} 830.55n 0 870.5n 0 870.55n {vdd} 910.5n {vdd} 910.55n 0 950.5n 0 950.55n {vdd} 990.5n {vdd} 990.55n 0 1360n 0)
VD13 D13_SRC 0 pwl(0n 0 50.5n 0 50.55n {vdd} 70.5n {vdd} 70.55n 0 90.5n 0 90.55n {vdd} 110.5n {vdd} 110.55n 0 130.5n 0 130.55n {vdd} 150.5n {vdd} 150.55n 0 170.5n 0 170.55n {vdd} 190.5n {vdd} 190.55n 0 210.5n 0 210.55n {vdd} 230.5n {vdd} 230.55n 0 250.5n 0 250.55n {vdd} 270.5n {vdd} 270.55n 0 290.5n 0 290.55n {vdd} 310.5n {vdd} 310.55n 0 330.5n 0 330.55n {vdd} 350.5n {vdd} 350.55n 0 430.5n 0 430.55n {vdd} 470.5n {vdd} 470.55n 0 510.5n 0 510.55n {vdd} 550.5n {vdd} 550.55n 0 590.5n 0 590.55n {vdd} 630.5n {vdd} 630.55n 0 670.5n 0 670.55n {vdd} 710.5n {vdd} 710.55n 0 750.5n 0 750.55n {vdd} 790.5n {vdd} 790.55n 0 830.5n 0 830.55n {vdd} 870.5n {vdd} 870.55n 0 910.5n 0 910.55n {vdd} 950.5n {vdd} 950.55n 0 990.5n 0 990.55n {vdd} 1360n {vdd})
VD14 D14_SRC 0 pwl(0n 0 70.5n 0 70.55n {vdd} 90.5n {vdd} 90.55n 0 110.5n 0 110.55n {vdd} 130.5n {vdd} 130.55n 0 150.5n 0 150.55n {vdd} 170.5n {vdd} 170.55n 0 190.5n 0 190.55n {vdd} 210.5n {vdd} 210.55n 0 230.5n 0 230.55n {vdd} 250.5n {vdd} 250.55n 0 270.5n 0 270.55n {vdd} 290.5n {vdd} 290.55n 0 310.5n 0 310.55n {vdd} 330.5n {vdd} 330.55n 0 350.5n 0 350.55n {vdd} 430.5n {vdd} 430.55n 0 470.5n 0 470.55n {vdd} 510.5n {vdd} 510.55n 0 550.5n 0 550.55n {vdd} 590.5n {vdd} 590.55n 0 630.5n 0 630.55n {vdd} 670.5n {vdd} 670.55n 0 710.5n 0 710.55n {vdd} 750.5n {vdd} 750.55n 0 790.5n 0 790.55n {vdd} 830.5n {vdd} 830.55n 0 870.5n 0 870.55n {vdd} 910.5n {vdd} 910.55n 0 950.5n 0 950.55n {vdd} 990.5n {vdd} 990.55n 0 1360n 0)
VD15 D15_SRC 0 pwl(0n 0 50.5n 0 50.55n {vdd} 70.5n {vdd} 70.55n 0 90.5n 0 90.55n {vdd} 110.5n {vdd} 110.55n 0 130.5n 0 130.55n {vdd} 150.5n {vdd} 150.55n 0 170.5n 0 170.55n {vdd} 190.5n {vdd} 190.55n 0 210.5n 0 210.55n {vdd} 230.5n {vdd} 230.55n 0 250.5n 0 250.55n {vdd} 270.5n {vdd} 270.55n 0 290.5n 0 290.55n {vdd} 310.5n {vdd} 310.55n 0 330.5n 0 330.55n {vdd} 350.5n {vdd} 350.55n 0 430.5n 0 430.55n {vdd} 470.5n {vdd} 470.55n 0 510.5n 0 510.55n {vdd} 550.5n {vdd} 550.55n 0 590.5n 0 590.55n {vdd} 630.5n {vdd} 630.55n 0 670.5n 0 670.55n {vdd} 710.5n {vdd} 710.55n 0 750.5n 0 750.55n {vdd} 790.5n {vdd} 790.55n 0 830.5n 0 830.55n {vdd} 870.5n {vdd} 870.55n 0 910.5n 0 910.55n {vdd} 950.5n {vdd} 950.55n 0 990.5n 0 990.55n {vdd} 1360n {vdd})

* INPUT DRIVERS
XIRST RST_N RST_SRC VDRV 0 sg13g2_buf_2
XICE CE CE_SRC VDRV 0 sg13g2_buf_2
XIWE WE WE_SRC VDRV 0 sg13g2_buf_2
XIA0 A0 A0_SRC VDRV 0 sg13g2_buf_2
XIA1 A1 A1_SRC VDRV 0 sg13g2_buf_2
XIA2 A2 A2_SRC VDRV 0 sg13g2_buf_2
XIA3 A3 A3_SRC VDRV 0 sg13g2_buf_2
XID0 D0 D0_SRC VDRV 0 sg13g2_buf_2
XID1 D1 D1_SRC VDRV 0 sg13g2_buf_2
XID2 D2 D2_SRC VDRV 0 sg13g2_buf_2
XID3 D3 D3_SRC VDRV 0 sg13g2_buf_2
XID4 D4 D4_SRC VDRV 0 sg13g2_buf_2
XID5 D5 D5_SRC VDRV 0 sg13g2_buf_2
XID6 D6 D6_SRC VDRV 0 sg13g2_buf_2
XID7 D7 D7_SRC VDRV 0 sg13g2_buf_2
XID8 D8 D8_SRC VDRV 0 sg13g2_buf_2
XID9 D9 D9_SRC VDRV 0 sg13g2_buf_2
XID10 D10 D10_SRC VDRV 0 sg13g2_buf_2
XID11 D11 D11_SRC VDRV 0 sg13g2_buf_2
XID12 D12 D12_SRC VDRV 0 sg13g2_buf_2
XID13 D13 D13_SRC VDRV 0 sg13g2_buf_2
XID14 D14 D14_SRC VDRV 0 sg13g2_buf_2
XID15 D15 D15_SRC VDRV 0 sg13g2_buf_2

* MACRO AND OUTPUT LOADS
XDUT CLK400 CLK50 RST_N CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VDDD 0 baolatch
XLQ0 QL0 Q0 VDRV 0 sg13g2_inv_1
XCQ0 Q0 0 cparasitic c=8f
XLQ1 QL1 Q1 VDRV 0 sg13g2_inv_1
XCQ1 Q1 0 cparasitic c=8f
XLQ2 QL2 Q2 VDRV 0 sg13g2_inv_1
XCQ2 Q2 0 cparasitic c=8f
XLQ3 QL3 Q3 VDRV 0 sg13g2_inv_1
XCQ3 Q3 0 cparasitic c=8f
XLQ4 QL4 Q4 VDRV 0 sg13g2_inv_1
XCQ4 Q4 0 cparasitic c=8f
XLQ5 QL5 Q5 VDRV 0 sg13g2_inv_1
XCQ5 Q5 0 cparasitic c=8f
XLQ6 QL6 Q6 VDRV 0 sg13g2_inv_1
XCQ6 Q6 0 cparasitic c=8f
XLQ7 QL7 Q7 VDRV 0 sg13g2_inv_1
XCQ7 Q7 0 cparasitic c=8f
XLQ8 QL8 Q8 VDRV 0 sg13g2_inv_1
XCQ8 Q8 0 cparasitic c=8f
XLQ9 QL9 Q9 VDRV 0 sg13g2_inv_1
XCQ9 Q9 0 cparasitic c=8f
XLQ10 QL10 Q10 VDRV 0 sg13g2_inv_1
XCQ10 Q10 0 cparasitic c=8f
XLQ11 QL11 Q11 VDRV 0 sg13g2_inv_1
XCQ11 Q11 0 cparasitic c=8f
XLQ12 QL12 Q12 VDRV 0 sg13g2_inv_1
XCQ12 Q12 0 cparasitic c=8f
XLQ13 QL13 Q13 VDRV 0 sg13g2_inv_1
XCQ13 Q13 0 cparasitic c=8f
XLQ14 QL14 Q14 VDRV 0 sg13g2_inv_1
XCQ14 Q14 0 cparasitic c=8f
XLQ15 QL15 Q15 VDRV 0 sg13g2_inv_1
XCQ15 Q15 0 cparasitic c=8f

.option method=gear reltol=5e-4 klu
.control
* ngspice drops trtol to 1 where XSPICE devices are present; keep the default of 7.
set xtrtol=7
save v(VDD) v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11) v(Q12) v(Q13) v(Q14) v(Q15)
tran 20p 1360n 0 1n
rusage time
let supply = v(VDD)[0]
let errors = 0
meas tran q_16_15 find v(Q15) at=395n
let errors = errors + (q_16_15 lt 0.9*supply)
meas tran q_18_15 find v(Q15) at=435n
let errors = errors + (q_18_15 gt 0.1*supply)
meas tran q_20_15 find v(Q15) at=475n
let errors = errors + (q_20_15 lt 0.9*supply)
meas tran q_22_15 find v(Q15) at=515n
let errors = errors + (q_22_15 gt 0.1*supply)
meas tran q_24_15 find v(Q15) at=555n
let errors = errors + (q_24_15 lt 0.9*supply)
meas tran q_26_15 find v(Q15) at=595n
let errors = errors + (q_26_15 gt 0.1*supply)
meas tran q_28_15 find v(Q15) at=635n
let errors = errors + (q_28_15 lt 0.9*supply)
meas tran q_30_15 find v(Q15) at=675n
let errors = errors + (q_30_15 gt 0.1*supply)
meas tran q_32_15 find v(Q15) at=715n
let errors = errors + (q_32_15 lt 0.9*supply)
meas tran q_34_15 find v(Q15) at=755n
let errors = errors + (q_34_15 gt 0.1*supply)
meas tran q_36_15 find v(Q15) at=795n
let errors = errors + (q_36_15 lt 0.9*supply)
meas tran q_38_15 find v(Q15) at=835n
let errors = errors + (q_38_15 gt 0.1*supply)
meas tran q_40_15 find v(Q15) at=875n
let errors = errors + (q_40_15 lt 0.9*supply)
meas tran q_42_15 find v(Q15) at=915n
let errors = errors + (q_42_15 gt 0.1*supply)
meas tran q_44_15 find v(Q15) at=955n
let errors = errors + (q_44_15 lt 0.9*supply)
meas tran q_46_0 find v(Q0) at=995n
let errors = errors + (q_46_0 lt 0.9*supply)
meas tran q_46_1 find v(Q1) at=995n
let errors = errors + (q_46_1 gt 0.1*supply)
meas tran q_46_2 find v(Q2) at=995n
let errors = errors + (q_46_2 lt 0.9*supply)
meas tran q_46_3 find v(Q3) at=995n
let errors = errors + (q_46_3 gt 0.1*supply)
meas tran q_46_4 find v(Q4) at=995n
let errors = errors + (q_46_4 lt 0.9*supply)
meas tran q_46_5 find v(Q5) at=995n
let errors = errors + (q_46_5 gt 0.1*supply)
meas tran q_46_6 find v(Q6) at=995n
let errors = errors + (q_46_6 lt 0.9*supply)
meas tran q_46_7 find v(Q7) at=995n
let errors = errors + (q_46_7 gt 0.1*supply)
meas tran q_46_8 find v(Q8) at=995n
let errors = errors + (q_46_8 lt 0.9*supply)
meas tran q_46_9 find v(Q9) at=995n
let errors = errors + (q_46_9 gt 0.1*supply)
meas tran q_46_10 find v(Q10) at=995n
let errors = errors + (q_46_10 lt 0.9*supply)
meas tran q_46_11 find v(Q11) at=995n
let errors = errors + (q_46_11 gt 0.1*supply)
meas tran q_46_12 find v(Q12) at=995n
let errors = errors + (q_46_12 lt 0.9*supply)
meas tran q_46_13 find v(Q13) at=995n
let errors = errors + (q_46_13 gt 0.1*supply)
meas tran q_46_14 find v(Q14) at=995n
let errors = errors + (q_46_14 lt 0.9*supply)
meas tran q_46_15 find v(Q15) at=995n
let errors = errors + (q_46_15 gt 0.1*supply)
meas tran q_48_0 find v(Q0) at=1035n
let errors = errors + (q_48_0 gt 0.1*supply)
meas tran q_48_1 find v(Q1) at=1035n
let errors = errors + (q_48_1 lt 0.9*supply)
meas tran q_48_2 find v(Q2) at=1035n
let errors = errors + (q_48_2 gt 0.1*supply)
meas tran q_48_3 find v(Q3) at=1035n
let errors = errors + (q_48_3 lt 0.9*supply)
meas tran q_48_4 find v(Q4) at=1035n
let errors = errors + (q_48_4 gt 0.1*supply)
meas tran q_48_5 find v(Q5) at=1035n
let errors = errors + (q_48_5 lt 0.9*supply)
meas tran q_48_6 find v(Q6) at=1035n
let errors = errors + (q_48_6 gt 0.1*supply)
meas tran q_48_7 find v(Q7) at=1035n
let errors = errors + (q_48_7 lt 0.9*supply)
meas tran q_48_8 find v(Q8) at=1035n
let errors = errors + (q_48_8 gt 0.1*supply)
meas tran q_48_9 find v(Q9) at=1035n
let errors = errors + (q_48_9 lt 0.9*supply)
meas tran q_48_10 find v(Q10) at=1035n
let errors = errors + (q_48_10 gt 0.1*supply)
meas tran q_48_11 find v(Q11) at=1035n
let errors = errors + (q_48_11 lt 0.9*supply)
meas tran q_48_12 find v(Q12) at=1035n
let errors = errors + (q_48_12 gt 0.1*supply)
meas tran q_48_13 find v(Q13) at=1035n
let errors = errors + (q_48_13 lt 0.9*supply)
meas tran q_48_14 find v(Q14) at=1035n
let errors = errors + (q_48_14 gt 0.1*supply)
meas tran q_48_15 find v(Q15) at=1035n
let errors = errors + (q_48_15 lt 0.9*supply)
meas tran q_49_15 find v(Q15) at=1055n
let errors = errors + (q_49_15 gt 0.1*supply)
meas tran q_50_15 find v(Q15) at=1075n
let errors = errors + (q_50_15 lt 0.9*supply)
meas tran q_51_15 find v(Q15) at=1095n
let errors = errors + (q_51_15 gt 0.1*supply)
meas tran q_52_15 find v(Q15) at=1115n
let errors = errors + (q_52_15 lt 0.9*supply)
meas tran q_53_15 find v(Q15) at=1135n
let errors = errors + (q_53_15 gt 0.1*supply)
meas tran q_54_15 find v(Q15) at=1155n
let errors = errors + (q_54_15 lt 0.9*supply)
meas tran q_55_15 find v(Q15) at=1175n
let errors = errors + (q_55_15 gt 0.1*supply)
meas tran q_56_15 find v(Q15) at=1195n
let errors = errors + (q_56_15 lt 0.9*supply)
meas tran q_57_15 find v(Q15) at=1215n
let errors = errors + (q_57_15 gt 0.1*supply)
meas tran q_58_15 find v(Q15) at=1235n
let errors = errors + (q_58_15 lt 0.9*supply)
meas tran q_59_15 find v(Q15) at=1255n
let errors = errors + (q_59_15 gt 0.1*supply)
meas tran q_60_15 find v(Q15) at=1275n
let errors = errors + (q_60_15 lt 0.9*supply)
meas tran q_61_15 find v(Q15) at=1295n
let errors = errors + (q_61_15 gt 0.1*supply)
meas tran q_62_15 find v(Q15) at=1315n
let errors = errors + (q_62_15 lt 0.9*supply)
meas tran q_63_15 find v(Q15) at=1335n
let errors = errors + (q_63_15 gt 0.1*supply)
print errors
.endc
.end

march test of the whole macro, checkerboard and inverse on every row
* Written by benches/make_decks.py; edit that script, not this deck.

.include build/sequencer/sequencer.spice
.include cells/baolatch.spice

* The bench's drivers and loads have a supply of their own, so VDD feeds the macro alone.
VDD VDD 0 {vdd}
VDRV VDRV 0 {vdd}

* CLOCKS AND RESET
VCLK400 CLK400_SRC 0 pulse(0 {vdd} 0 0.05n 0.05n 1.2n 2.5n 544)
VCLK50 CLK50_SRC 0 pulse(0 {vdd} 0 0.05n 0.05n 9.95n 20n 68)
VRST RST_SRC 0 pwl(0 0 25.0n 0 25.05n {vdd})

* INPUTS
VCE CE_SRC 0 pwl(0n 0 52n 0 52.05n {vdd} 1332n {vdd} 1332.05n 0 1360n 0)
VWE WE_SRC 0 pwl(0n 0 52n 0 52.05n {vdd} 372n {vdd} 372.05n 0 392n 0 392.05n {vdd} 412n {vdd} 412.05n 0 432n 0 432.05n {vdd} 452n {vdd} 452.05n 0 472n 0 472.05n {vdd} 492n {vdd} 492.05n 0 512n 0 512.05n {vdd} 532n {vdd} 532.05n 0 552n 0 552.05n {vdd} 572n {vdd} 572.05n 0 592n 0 592.05n {vdd} 612n {vdd} 612.05n 0 632n 0 632.05n {vdd} 652n {vdd} 652.05n 0 672n 0 672.05n {vdd} 692n {vdd} 692.05n 0 712n 0 712.05n {vdd} 732n {vdd} 732.05n 0 752n 0 752.05n {vdd} 772n {vdd} 772.05n 0 792n 0 792.05n {vdd} 812n {vdd} 812.05n 0 832n 0 832.05n {vdd} 852n {vdd} 852.05n 0 872n 0 872.05n {vdd} 892n {vdd} 892.05n 0 912n 0 912.05n {vdd} 932n {vdd} 932.05n 0 952n 0 952.05n {vdd} 972n {vdd} 972.05n 0 992n 0 992.05n {vdd} 1012n {vdd} 1012.05n 0 1360n 0)
VA0 A0_SRC 0 pwl(0n 0 72n 0 72.05n {vdd} 92n {vdd} 92.05n 0 112n 0 112.05n {vdd} 132n {vdd} 132.05n 0 152n 0 152.05n {vdd} 172n {vdd} 172.05n 0 192n 0 192.05n {vdd} 212n {vdd} 212.05n 0 232n 0 232.05n {vdd} 252n {vdd} 252.05n 0 272n 0 272.05n {vdd} 292n {vdd} 292.05n 0 312n 0 312.05n {vdd} 332n {vdd} 332.05n 0 352n 0 352.05n {vdd} 372n {vdd} 372.05n 0 412n 0 412.05n {vdd} 452n {vdd} 452.05n 0 492n 0 492.05n {vdd} 532n {vdd} 532.05n 0 572n 0 572.05n {vdd} 612n {vdd} 612.05n 0 652n 0 652.05n {vdd} 692n {vdd} 692.05n 0 732n 0 732.05n {vdd} 772n {vdd} 772.05n 0 812n 0 812.05n {vdd} 852n {vdd} 852.05n 0 892n 0 892.05n {vdd} 932n {vdd} 932.05n 0 972n 0 972.05n {vdd} 1032n {vdd} 1032.05n 0 1052n 0 1052.05n {vdd} 1072n {vdd} 1072.05n 0 1092n 0 1092.05n {vdd} 1112n {vdd} 1112.05n 0 1132n 0 1132.05n {vdd} 1152n {vdd} 1152.05n 0 1172n 0 1172.05n {vdd} 1192n {vdd} 1192.05n 0 1212n 0 1212.05n {vdd} 1232n {vdd} 1232.05n 0 1252n 0 1252.05n {vdd} 1272n {vdd} 1272.05n 0 1292n 0 1292.05n {vdd} 1312n {vdd} 1312.05n 0 1360n 0)
VA1 A1_SRC 0 pwl(0n 0 92n 0 92.05n {vdd} 132n {vdd} 132.05n 0 172n 0 172.05n {vdd} 212n {vdd} 212.05n 0 252n 0 252.05n {vdd} 292n {vdd} 292.05n 0 332n 0 332.05n {vdd} 372n {vdd} 372.05n 0 452n 0 452.05n {vdd} 532n {vdd} 532.05n 0 612n 0 612.05n {vdd} 692n {vdd} 692.05n 0 772n 0 772.05n {vdd} 852n {vdd} 852.05n 0 932n 0 932.05n {vdd} 1052n {vdd} 1052.05n 0 1092n 0 1092.05n {vdd} 1132n {vdd} 1132.05n 0 1172n 0 1172.05n {vdd} 1212n {vdd} 1212.05n 0 1252n 0 1252.05n {vdd} 1292n {vdd} 1292.05n 0 1360n 0)
VA2 A2_SRC 0 pwl(0n 0 132n 0 132.05n {vdd} 212n {vdd} 212.05n 0 292n 0 292.05n {vdd} 372n {vdd} 372.05n 0 532n 0 532.05n {vdd} 692n {vdd} 692.05n 0 852n 0 852.05n {vdd} 1092n {vdd} 1092.05n 0 1172n 0 1172.05n {vdd} 1252n {vdd} 1252.05n 0 1360n 0)
VA3 A3_SRC 0 pwl(0n 0 212n 0 212.05n {vdd} 372n {vdd} 372.05n 0 692n 0 692.05n {vdd} 1172n {vdd} 1172.05n 0 1360n 0)
VD0 D0_SRC 0 pwl(0n 0 72n 0 72.05n {vdd} 92n {vdd} 92.05n 0 112n 0 112.05n {vdd} 132n {vdd} 132.05n 0 152n 0 152.05n {vdd} 172n {vdd} 172.05n 0 192n 0 192.05n {vdd} 212n {vdd} 212.05n 0 232n 0 232.05n {vdd} 252n {vdd} 252.05n 0 272n 0 272.05n {vdd} 292n {vdd} 292.05n 0 312n 0 312.05n {vdd} 332n {vdd} 332.05n 0 352n 0 352.05n {vdd} 432n {vdd} 432.05n 0 472n 0 472.05n {vdd} 512n {vdd} 512.05n 0 552n 0 552.05n {vdd} 592n {vdd} 592.05n 0 632n 0 632.05n {vdd} 672n {vdd} 672.05n 0 712n 0 712.05n {vdd} 752n {vdd} 752.05n 0 792n 0 792.05n {vdd} 832n {vdd} 832.05n 0 872n 0 872.05n {vdd} 912n {vdd} 912.05n 0 952n 0 952.05n {vdd} 992n {vdd} 992.05n 0 1360n 0)
VD1 D1_SRC 0 pwl(0n 0 52n 0 52.05n {vdd} 72n {vdd} 72.05n 0 92n 0 92.05n {vdd} 112n {vdd} 112.05n 0 132n 0 132.05n {vdd} 152n {vdd} 152.05n 0 172n 0 172.05n {vdd} 192n {vdd} 192.05n 0 212n 0 212.05n {vdd} 232n {vdd} 232.05n 0 252n 0 252.05n {vdd} 272n {vdd} 272.05n 0 292n 0 292.05n {vdd} 312n {vdd} 312.05n 0 332n 0 332.05n {vdd} 352n {vdd} 352.05n 0 432n 0 432.05n {vdd} 472n {vdd} 472.05n 0 512n 0 512.05n {vdd} 552n {vdd} 552.05n 0 592n 0 592.05n {vdd} 632n {vdd} 632.05n 0 672n 0 672.05n {vdd} 712n {vdd} 712.05n 0 752n 0 752.05n {vdd} 792n {vdd} 792.05n 0 832n 0 832.05n {vdd} 872n {vdd} 872.05n 0 912n 0 912.05n {vdd} 952n {vdd} 952.05n 0 992n 0 992.05n {vdd} 1360n {vdd})
VD2 D2_SRC 0 pwl(0n 0 72n 0 72.05n {vdd} 92n {vdd} 92.05n 0 112n 0 112.05n {vdd} 132n {vdd} 132.05n 0 152n 0 152.05n {vdd} 172n {vdd} 172.05n 0 192n 0 192.05n {vdd} 212n {vdd} 212.05n 0 232n 0 232.05n {vdd} 252n {vdd} 252.05n 0 272n 0 272.05n {vdd} 292n {vdd} 292.05n 0 312n 0 312.05n {vdd} 332n {vdd} 332.05n 0 352n 0 352.05n {vdd} 432n {vdd} 432.05n 0 472n 0 472.05n {vdd} 512n {vdd} 512.05n 0 552n 0 552.05n {vdd} 592n {vdd} 592.05n 0 632n 0 632.05n {vdd} 672n {vdd} 672.05n 0 712n 0 712.05n {vdd} 752n {vdd} 752.05n 0 792n 0 792.05n {vdd} 832n {vdd} 832.05n 0 872n 0 872.05n {vdd} 912n {vdd} 912.05n 0 952n 0 952.05n {vdd} 992n {vdd} 992.05n 0 1360n 0)
VD3 D3_SRC 0 pwl(0n 0 52n 0 52.05n {vdd} 72n {vdd} 72.05n 0 92n 0 92.05n {vdd} 112n {vdd} 112.05n 0 132n 0 132.05n {vdd} 152n {vdd} 152.05n 0 172n 0 172.05n {vdd} 192n {vdd} 192.05n 0 212n 0 212.05n {vdd} 232n {vdd} 232.05n 0 252n 0 252.05n {vdd} 272n {vdd} 272.05n 0 292n 0 292.05n {vdd} 312n {vdd} 312.05n 0 332n 0 332.05n {vdd} 352n {vdd} 352.05n 0 432n 0 432.05n {vdd} 472n {vdd} 472.05n 0 512n 0 512.05n {vdd} 552n {vdd} 552.05n 0 592n 0 592.05n {vdd} 632n {vdd} 632.05n 0 672n 0 672.05n {vdd} 712n {vdd} 712.05n 0 752n 0 752.05n {vdd} 792n {vdd} 792.05n 0 832n 0 832.05n {vdd} 872n {vdd} 872.05n 0 912n 0 912.05n {vdd} 952n {vdd} 952.05n 0 992n 0 992.05n {vdd} 1360n {vdd})
VD4 D4_SRC 0 pwl(0n 0 72n 0 72.05n {vdd} 92n {vdd} 92.05n 0 112n 0 112.05n {vdd} 132n {vdd} 132.05n 0 152n 0 152.05n {vdd} 172n {vdd} 172.05n 0 192n 0 192.05n {vdd} 212n {vdd} 212.05n 0 232n 0 232.05n {vdd} 252n {vdd} 252.05n 0 272n 0 272.05n {vdd} 292n {vdd} 292.05n 0 312n 0 312.05n {vdd} 332n {vdd} 332.05n 0 352n 0 352.05n {vdd} 432n {vdd} 432.05n 0 472n 0 472.05n {vdd} 512n {vdd} 512.05n 0 552n 0 552.05n {vdd} 592n {vdd} 592.05n 0 632n 0 632.05n {vdd} 672n {vdd} 672.05n 0 712n 0 712.05n {vdd} 752n {vdd} 752.05n 0 792n 0 792.05n {vdd} 832n {vdd} 832.05n 0 872n 0 872.05n {vdd} 912n {vdd} 912.05n 0 952n 0 952.05n {vdd} 992n {vdd} 992.05n 0 1360n 0)
VD5 D5_SRC 0 pwl(0n 0 52n 0 52.05n {vdd} 72n {vdd} 72.05n 0 92n 0 92.05n {vdd} 112n {vdd} 112.05n 0 132n 0 132.05n {vdd} 152n {vdd} 152.05n 0 172n 0 172.05n {vdd} 192n {vdd} 192.05n 0 212n 0 212.05n {vdd} 232n {vdd} 232.05n 0 252n 0 252.05n {vdd} 272n {vdd} 272.05n 0 292n 0 292.05n {vdd} 312n {vdd} 312.05n 0 332n 0 332.05n {vdd} 352n {vdd} 352.05n 0 432n 0 432.05n {vdd} 472n {vdd} 472.05n 0 512n 0 512.05n {vdd} 552n {vdd} 552.05n 0 592n 0 592.05n {vdd} 632n {vdd} 632.05n 0 672n 0 672.05n {vdd} 712n {vdd} 712.05n 0 752n 0 752.05n {vdd} 792n {vdd} 792.05n 0 832n 0 832.05n {vdd} 872n {vdd} 872.05n 0 912n 0 912.05n {vdd} 952n {vdd} 952.05n 0 992n 0 992.05n {vdd} 1360n {vdd})
VD6 D6_SRC 0 pwl(0n 0 72n 0 72.05n {vdd} 92n {vdd} 92.05n 0 112n 0 112.05n {vdd} 132n {vdd} 132.05n 0 152n 0 152.05n {vdd} 172n {vdd} 172.05n 0 192n 0 192.05n {vdd} 212n {vdd} 212.05n 0 232n 0 232.05n {vdd} 252n {vdd} 252.05n 0 272n 0 272.05n {vdd} 292n {vdd} 292.05n 0 312n 0 312.05n {vdd} 332n {vdd} 332.05n 0 352n 0 352.05n {vdd} 432n {vdd} 432.05n 0 472n 0 472.05n {vdd} 512n {vdd} 512.05n 0 552n 0 552.05n {vdd} 592n {vdd} 592.05n 0 632n 0 632.05n {vdd} 672n {vdd} 672.05n 0 712n 0 712.05n {vdd} 752n {vdd} 752.05n 0 792n 0 792.05n {vdd} 832n {vdd} 832.05n 0 872n 0 872.05n {vdd} 912n {vdd} 912.05n 0 952n 0 952.05n {vdd} 992n {vdd} 992.05n 0 1360n 0)
VD7 D7_SRC 0 pwl(0n 0 52n 0 52.05n {vdd} 72n {vdd} 72.05n 0 92n 0 92.05n {vdd} 112n {vdd} 112.05n 0 132n 0 132.05n {vdd} 152n {vdd} 152.05n 0 172n 0 172.05n {vdd} 192n {vdd} 192.05n 0 212n 0 212.05n {vdd} 232n {vdd} 232.05n 0 252n 0 252.05n {vdd} 272n {vdd} 272.05n 0 292n 0 292.05n {vdd} 312n {vdd} 312.05n 0 332n 0 332.05n {vdd} 352n {vdd} 352.05n 0 432n 0 432.05n {vdd} 472n {vdd} 472.05n 0 512n 0 512.05n {vdd} 552n {vdd} 552.05n 0 592n 0 592.05n {vdd} 632n {vdd} 632.05n 0 672n 0 672.05n {vdd} 712n {vdd} 712.05n 0 752n 0 752.05n {vdd} 792n {vdd} 792.05n 0 832n 0 832.05n {vdd} 872n {vdd} 872.05n 0 912n 0 912.05n {vdd} 952n {vdd} 952.05n 0 992n 0 992.05n {vdd} 1360n {vdd})
VD8 D8_SRC 0 pwl(0n 0 72n 0 72.05n {vdd} 92n {vdd} 92.05n 0 112n 0 112.05n {vdd} 132n {vdd} 132.05n 0 152n 0 152.05n {vdd} 172n {vdd} 172.05n 0 192n 0 192.05n {vdd} 212n {vdd} 212.05n 0 232n 0 232.05n {vdd} 252n {vdd} 252.05n 0 272n 0 272.05n {vdd} 292n {vdd} 292.05n 0 312n 0 312.05n {vdd} 332n {vdd} 332.05n 0 352n 0 352.05n {vdd} 432n {vdd} 432.05n 0 472n 0 472.05n {vdd} 512n {vdd} 512.05n 0 552n 0 552.05n {vdd} 592n {vdd} 592.05n 0 632n 0 632.05n {vdd} 672n {vdd} 672.05n 0 712n 0 712.05n {vdd} 752n {vdd} 752.05n 0 792n 0 792.05n {vdd} 832n {vdd} 832.05n 0 872n 0 872.05n {vdd} 912n {vdd} 912.05n 0 952n 0 952.05n {vdd} 992n {vdd} 992.05n 0 1360n 0)
VD9 D9_SRC 0 pwl(0n 0 52n 0 52.05n {vdd} 72n {vdd} 72.05n 0 92n 0 92.05n {vdd} 112n {vdd} 112.05n 0 132n 0 132.05n {vdd} 152n {vdd} 152.05n 0 172n 0 172.05n {vdd} 192n {vdd} 192.05n 0 212n 0 212.05n {vdd} 232n {vdd} 232.05n 0 252n 0 252.05n {vdd} 272n {vdd} 272.05n 0 292n 0 292.05n {vdd} 312n {vdd} 312.05n 0 332n 0 332.05n {vdd} 352n {vdd} 352.05n 0 432n 0 432.05n {vdd} 472n {vdd} 472.05n 0 512n 0 512.05n {vdd} 552n {vdd} 552.05n 0 592n 0 592.05n {vdd} 632n {vdd} 632.05n 0 672n 0 672.05n {vdd} 712n {vdd} 712.05n 0 752n 0 752.05n {vdd} 792n {vdd} 792.05n 0 832n 0 832.05n {vdd} 872n {vdd} 872.05n 0 912n 0 912.05n {vdd} 952n {vdd} 952.05n 0 992n 0 992.05n {vdd} 1360n {vdd})
VD10 D10_SRC 0 pwl(0n 0 72n 0 72.05n {vdd} 92n {vdd} 92.05n 0 112n 0 112.05n {vdd} 132n {vdd} 132.05n 0 152n 0 152.05n {vdd} 172n {vdd} 172.05n 0 192n 0 192.05n {vdd} 212n {vdd} 212.05n 0 232n 0 232.05n {vdd} 252n {vdd} 252.05n 0 272n 0 272.05n {vdd} 292n {vdd} 292.05n 0 312n 0 312.05n {vdd} 332n {vdd} 332.05n 0 352n 0 352.05n {vdd} 432n {vdd} 432.05n 0 472n 0 472.05n {vdd} 512n {vdd} 512.05n 0 552n 0 552.05n {vdd} 592n {vdd} 592.05n 0 632n 0 632.05n {vdd} 672n {vdd} 672.05n 0 712n 0 712.05n {vdd} 752n {vdd} 752.05n 0 792n 0 792.05n {vdd} 832n {vdd} 832.05n 0 872n 0 872.05n {vdd} 912n {vdd} 912.05n 0 952n 0 952.05n {vdd} 992n {vdd} 992.05n 0 1360n 0)
VD11 D11_SRC 0 pwl(0n 0 52n 0 52.05n {vdd} 72n {vdd} 72.05n 0 92n 0 92.05n {vdd} 112n {vdd} 112.05n 0 132n 0 132.05n {vdd} 152n {vdd} 152.05n 0 172n 0 172.05n {vdd} 192n {vdd} 192.05n 0 212n 0 212.05n {vdd} 232n {vdd} 232.05n 0 252n 0 252.05n {vdd} 272n {vdd} 272.05n 0 292n 0 292.05n {vdd} 312n {vdd} 312.05n 0 332n 0 332.05n {vdd} 352n {vdd} 352.05n 0 432n 0 432.05n {vdd} 472n {vdd} 472.05n 0 512n 0 512.05n {vdd} 552n {vdd} 552.05n 0 592n 0 592.05n {vdd} 632n {vdd} 632.05n 0 672n 0 672.05n {vdd} 712n {vdd} 712.05n 0 752n 0 752.05n {vdd} 792n {vdd} 792.05n 0 832n 0 832.05n {vdd} 872n {vdd} 872.05n 0 912n 0 912.05n {vdd} 952n {vdd} 952.05n 0 992n 0 992.05n {vdd} 1360n {vdd})
VD12 D12_SRC 0 pwl(0n 0 72n 0 72.05n {vdd} 92n {vdd} 92.05n 0 112n 0 112.05n {vdd} 132n {vdd} 132.05n 0 152n 0 152.05n {vdd} 172n {vdd} 172.05n 0 192n 0 192.05n {vdd} 212n {vdd} 212.05n 0 232n 0 232.05n {vdd} 252n {vdd} 252.05n 0 272n 0 272.05n {vdd} 292n {vdd} 292.05n 0 312n 0 312.05n {vdd} 332n {vdd} 332.05n 0 352n 0 352.05n {vdd} 432n {vdd} 432.05n 0 472n 0 472.05n {vdd} 512n {vdd} 512.05n 0 552n 0 552.05n {vdd} 592n {vdd} 592.05n 0 632n 0 632.05n {vdd} 672n {vdd} 672.05n 0 712n 0 712.05n {vdd} 752n {vdd} 752.05n 0 792n 0 792.05n {vdd} 832n {vdd} 832.05n 0 872n 0 872.05n {vdd} 912n {vdd} 912.05n 0 952n 0 952.05n {vdd} 992n {vdd} 992.05n 0 1360n 0)
VD13 D13_SRC 0 pwl(0n 0 52n 0 52.05n {vdd} 72n {vdd} 72.05n 0 92n 0 92.05n {vdd} 112n {vdd} 112.05n 0 132n 0 132.05n {vdd} 152n {vdd} 152.05n 0 172n 0 172.05n {vdd} 192n {vdd} 192.05n 0 212n 0 212.05n {vdd} 232n {vdd} 232.05n 0 252n 0 252.05n {vdd} 272n {vdd} 272.05n 0 292n 0 292.05n {vdd} 312n {vdd} 312.05n 0 332n 0 332.05n {vdd} 352n {vdd} 352.05n 0 432n 0 432.05n {vdd} 472n {vdd} 472.05n 0 512n 0 512.05n {vdd} 552n {vdd} 552.05n 0 592n 0 592.05n {vdd} 632n {vdd} 632.05n 0 672n 0 672.05n {vdd} 712n {vdd} 712.05n 0 752n 0 752.05n {vdd} 792n {vdd} 792.05n 0 832n 0 832.05n {vdd} 872n {vdd} 872.05n 0 912n 0 912.05n {vdd} 952n {vdd} 952.05n 0 992n 0 992.05n {vdd} 1360n {vdd})
VD14 D14_SRC 0 pwl(0n 0 72n 0 72.05n {vdd} 92n {vdd} 92.05n 0 112n 0 112.05n {vdd} 132n {vdd} 132.05n 0 152n 0 152.05n {vdd} 172n {vdd} 172.05n 0 192n 0 192.05n {vdd} 212n {vdd} 212.05n 0 232n 0 232.05n {vdd} 252n {vdd} 252.05n 0 272n 0 272.05n {vdd} 292n {vdd} 292.05n 0 312n 0 312.05n {vdd} 332n {vdd} 332.05n 0 352n 0 352.05n {vdd} 432n {vdd} 432.05n 0 472n 0 472.05n {vdd} 512n {vdd} 512.05n 0 552n 0 552.05n {vdd} 592n {vdd} 592.05n 0 632n 0 632.05n {vdd} 672n {vdd} 672.05n 0 712n 0 712.05n {vdd} 752n {vdd} 752.05n 0 792n 0 792.05n {vdd} 832n {vdd} 832.05n 0 872n 0 872.05n {vdd} 912n {vdd} 912.05n 0 952n 0 952.05n {vdd} 992n {vdd} 992.05n 0 1360n 0)
VD15 D15_SRC 0 pwl(0n 0 52n 0 52.05n {vdd} 72n {vdd} 72.05n 0 92n 0 92.05n {vdd} 112n {vdd} 112.05n 0 132n 0 132.05n {vdd} 152n {vdd} 152.05n 0 172n 0 172.05n {vdd} 192n {vdd} 192.05n 0 212n 0 212.05n {vdd} 232n {vdd} 232.05n 0 252n 0 252.05n {vdd} 272n {vdd} 272.05n 0 292n 0 292.05n {vdd} 312n {vdd} 312.05n 0 332n 0 332.05n {vdd} 352n {vdd} 352.05n 0 432n 0 432.05n {vdd} 472n {vdd} 472.05n 0 512n 0 512.05n {vdd} 552n {vdd} 552.05n 0 592n 0 592.05n {vdd} 632n {vdd} 632.05n 0 672n 0 672.05n {vdd} 712n {vdd} 712.05n 0 752n 0 752.05n {vdd} 792n {vdd} 792.05n 0 832n 0 832.05n {vdd} 872n {vdd} 872.05n 0 912n 0 912.05n {vdd} 952n {vdd} 952.05n 0 992n 0 992.05n {vdd} 1360n {vdd})

* INPUT DRIVERS
XICLK400 CLK400 CLK400_SRC VDRV 0 sg13g2_buf_2
XICLK50 CLK50 CLK50_SRC VDRV 0 sg13g2_buf_2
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
XDUT CLK400 CLK50 RST_N CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD 0 baolatch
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

.option method=gear
.control
save v(VDD) v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11) v(Q12) v(Q13) v(Q14) v(Q15)
tran 20p 1360n 0 50p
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

.subckt replica_stop DBL WEN READ STOP VDD VSS

* DUMMY BITLINE LOAD
* The junctions and gates that a real bitline carries from its write driver and sense amplifier, idle.
XND DBL VSS VSS VSS sg13_lv_nmos w=5u l=0.13u ad=1.7p as=0 pd=10.68u ps=0 ; write driver pull-down drain
XPK DBL VDD VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0 pd=4.68u ps=0 ; keeper drain
XPKB VDD DBL VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0 as=0 pd=0 ps=0 ; other keeper's gate
XNIN VSS DBL VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0 as=0 pd=0 ps=0 ; sense amplifier input gate

* TRIP GATE
* A skewed inverter on the dummy bitline, so it trips high and early. Every stage to the cut is sized
* for speed, because the real bitlines fall about 2.4 mV a ps at tt until the row is cut. WEN holds TRIP
* low for the whole of a write, when the replica row stays low, so a write keeps its full wordline.
XPT TRIP DBL VDD VDD sg13_lv_pmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.7u ps=12.7u
XNT TRIP DBL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNTW TRIP WEN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* READ ENABLE
XPR READ WEN VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNR READ WEN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* STOP DRIVER
XPB STOP_B TRIP VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; STOP's fall is quick too, because the cut and its drain device conduct together while STOP is between the rails
XNB STOP_B TRIP VSS VSS sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XPS STOP STOP_B VDD VDD sg13_lv_pmos w=16u l=0.13u ad=5.44p as=5.44p pd=32.7u ps=32.7u ; the cut, its drain device and 20 fF of wire
XNS STOP STOP_B VSS VSS sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; as XPB
.ends replica_stop

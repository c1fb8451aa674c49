.subckt baolatch CLK400 CLK50 RST_N CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VDDD VSS

* SEQUENCER
* VDDD is tied to VDD outside the macro; its own pin lets a bench read the sequencer's current.
XSEQ CLK400 CLK50 RST_N CE WE PRE_B WLEN SAE WEN VDDD VSS sequencer

* CONTROL DRIVERS
* PRE_B, SAE and WEN each cross all 16 columns (96 um of wire).
XDPRE PRE_COL PRE_B VDD VSS sg13g2_buf_16
XDSAE SAE_COL SAE VDD VSS sg13g2_buf_16
XDWEN WEN_COL WEN VDD VSS sg13g2_buf_8
XDWLEN WLEN_ROW WLEN VDD VSS sg13g2_buf_4
XCPRE PRE_COL VSS cparasitic c=19.2f
XCSAE SAE_COL VSS cparasitic c=19.2f
XCWEN WEN_COL VSS cparasitic c=19.2f

* ROW DECODER
XDEC A0 A1 A2 A3 WLEN_ROW READ STOP RWL WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS decoder

* ROW SUPPLIES
XRS0 WL0 WEN_COL VDDC0 VDD VSS rowsupply
XRS1 WL1 WEN_COL VDDC1 VDD VSS rowsupply
XRS2 WL2 WEN_COL VDDC2 VDD VSS rowsupply
XRS3 WL3 WEN_COL VDDC3 VDD VSS rowsupply
XRS4 WL4 WEN_COL VDDC4 VDD VSS rowsupply
XRS5 WL5 WEN_COL VDDC5 VDD VSS rowsupply
XRS6 WL6 WEN_COL VDDC6 VDD VSS rowsupply
XRS7 WL7 WEN_COL VDDC7 VDD VSS rowsupply
XRS8 WL8 WEN_COL VDDC8 VDD VSS rowsupply
XRS9 WL9 WEN_COL VDDC9 VDD VSS rowsupply
XRS10 WL10 WEN_COL VDDC10 VDD VSS rowsupply
XRS11 WL11 WEN_COL VDDC11 VDD VSS rowsupply
XRS12 WL12 WEN_COL VDDC12 VDD VSS rowsupply
XRS13 WL13 WEN_COL VDDC13 VDD VSS rowsupply
XRS14 WL14 WEN_COL VDDC14 VDD VSS rowsupply
XRS15 WL15 WEN_COL VDDC15 VDD VSS rowsupply

* ARRAY
* Column 15 is whole. Columns 0 to 14 hold their row 15 cell, and the other 15 cells of each are
* loads: their access drains on the bitlines and their access gates on the wordlines.
XCOL15 BL15 BLB15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15 VDD VSS bitcol
XR15C0 BL0 BLB0 WL15 VDDC15 VDD VSS rhbd10t
XR15C1 BL1 BLB1 WL15 VDDC15 VDD VSS rhbd10t
XR15C2 BL2 BLB2 WL15 VDDC15 VDD VSS rhbd10t
XR15C3 BL3 BLB3 WL15 VDDC15 VDD VSS rhbd10t
XR15C4 BL4 BLB4 WL15 VDDC15 VDD VSS rhbd10t
XR15C5 BL5 BLB5 WL15 VDDC15 VDD VSS rhbd10t
XR15C6 BL6 BLB6 WL15 VDDC15 VDD VSS rhbd10t
XR15C7 BL7 BLB7 WL15 VDDC15 VDD VSS rhbd10t
XR15C8 BL8 BLB8 WL15 VDDC15 VDD VSS rhbd10t
XR15C9 BL9 BLB9 WL15 VDDC15 VDD VSS rhbd10t
XR15C10 BL10 BLB10 WL15 VDDC15 VDD VSS rhbd10t
XR15C11 BL11 BLB11 WL15 VDDC15 VDD VSS rhbd10t
XR15C12 BL12 BLB12 WL15 VDDC15 VDD VSS rhbd10t
XR15C13 BL13 BLB13 WL15 VDDC15 VDD VSS rhbd10t
XR15C14 BL14 BLB14 WL15 VDDC15 VDD VSS rhbd10t
XBLL0 BL0 BLB0 VSS bitline_load
XBLL1 BL1 BLB1 VSS bitline_load
XBLL2 BL2 BLB2 VSS bitline_load
XBLL3 BL3 BLB3 VSS bitline_load
XBLL4 BL4 BLB4 VSS bitline_load
XBLL5 BL5 BLB5 VSS bitline_load
XBLL6 BL6 BLB6 VSS bitline_load
XBLL7 BL7 BLB7 VSS bitline_load
XBLL8 BL8 BLB8 VSS bitline_load
XBLL9 BL9 BLB9 VSS bitline_load
XBLL10 BL10 BLB10 VSS bitline_load
XBLL11 BL11 BLB11 VSS bitline_load
XBLL12 BL12 BLB12 VSS bitline_load
XBLL13 BL13 BLB13 VSS bitline_load
XBLL14 BL14 BLB14 VSS bitline_load
XRL0 WL0 VDDC0 VSS row_load
XRL1 WL1 VDDC1 VSS row_load
XRL2 WL2 VDDC2 VSS row_load
XRL3 WL3 VDDC3 VSS row_load
XRL4 WL4 VDDC4 VSS row_load
XRL5 WL5 VDDC5 VSS row_load
XRL6 WL6 VDDC6 VSS row_load
XRL7 WL7 VDDC7 VSS row_load
XRL8 WL8 VDDC8 VSS row_load
XRL9 WL9 VDDC9 VSS row_load
XRL10 WL10 VDDC10 VSS row_load
XRL11 WL11 VDDC11 VSS row_load
XRL12 WL12 VDDC12 VSS row_load
XRL13 WL13 VDDC13 VSS row_load
XRL14 WL14 VDDC14 VSS row_load
XCWL15 WL15 VSS cparasitic c=16f
XCVC15 VDDC15 VSS cparasitic c=48f

* REPLICA
* A dummy column beside column 15, opened by the replica row on every access, ends a read's wordline
* once its bitline has fallen to the trip gate's threshold. DBLB stays at VDD, since the replica reads 1.
XRCOL DBL VDD RWL VDD VSS replica_column
XRPRE DBL VDD PRE_COL VDD precharge
XRSTOP DBL WEN_COL READ STOP VDD VSS replica_stop

* COLUMN PERIPHERY
XPRE0 BL0 BLB0 PRE_COL VDD precharge
XWD0 BL0 BLB0 D0 WEN_COL VDD VSS writedrv
XSA0 BL0 BLB0 SAE_COL Q0 VDD VSS senseamp
XPRE1 BL1 BLB1 PRE_COL VDD precharge
XWD1 BL1 BLB1 D1 WEN_COL VDD VSS writedrv
XSA1 BL1 BLB1 SAE_COL Q1 VDD VSS senseamp
XPRE2 BL2 BLB2 PRE_COL VDD precharge
XWD2 BL2 BLB2 D2 WEN_COL VDD VSS writedrv
XSA2 BL2 BLB2 SAE_COL Q2 VDD VSS senseamp
XPRE3 BL3 BLB3 PRE_COL VDD precharge
XWD3 BL3 BLB3 D3 WEN_COL VDD VSS writedrv
XSA3 BL3 BLB3 SAE_COL Q3 VDD VSS senseamp
XPRE4 BL4 BLB4 PRE_COL VDD precharge
XWD4 BL4 BLB4 D4 WEN_COL VDD VSS writedrv
XSA4 BL4 BLB4 SAE_COL Q4 VDD VSS senseamp
XPRE5 BL5 BLB5 PRE_COL VDD precharge
XWD5 BL5 BLB5 D5 WEN_COL VDD VSS writedrv
XSA5 BL5 BLB5 SAE_COL Q5 VDD VSS senseamp
XPRE6 BL6 BLB6 PRE_COL VDD precharge
XWD6 BL6 BLB6 D6 WEN_COL VDD VSS writedrv
XSA6 BL6 BLB6 SAE_COL Q6 VDD VSS senseamp
XPRE7 BL7 BLB7 PRE_COL VDD precharge
XWD7 BL7 BLB7 D7 WEN_COL VDD VSS writedrv
XSA7 BL7 BLB7 SAE_COL Q7 VDD VSS senseamp
XPRE8 BL8 BLB8 PRE_COL VDD precharge
XWD8 BL8 BLB8 D8 WEN_COL VDD VSS writedrv
XSA8 BL8 BLB8 SAE_COL Q8 VDD VSS senseamp
XPRE9 BL9 BLB9 PRE_COL VDD precharge
XWD9 BL9 BLB9 D9 WEN_COL VDD VSS writedrv
XSA9 BL9 BLB9 SAE_COL Q9 VDD VSS senseamp
XPRE10 BL10 BLB10 PRE_COL VDD precharge
XWD10 BL10 BLB10 D10 WEN_COL VDD VSS writedrv
XSA10 BL10 BLB10 SAE_COL Q10 VDD VSS senseamp
XPRE11 BL11 BLB11 PRE_COL VDD precharge
XWD11 BL11 BLB11 D11 WEN_COL VDD VSS writedrv
XSA11 BL11 BLB11 SAE_COL Q11 VDD VSS senseamp
XPRE12 BL12 BLB12 PRE_COL VDD precharge
XWD12 BL12 BLB12 D12 WEN_COL VDD VSS writedrv
XSA12 BL12 BLB12 SAE_COL Q12 VDD VSS senseamp
XPRE13 BL13 BLB13 PRE_COL VDD precharge
XWD13 BL13 BLB13 D13 WEN_COL VDD VSS writedrv
XSA13 BL13 BLB13 SAE_COL Q13 VDD VSS senseamp
XPRE14 BL14 BLB14 PRE_COL VDD precharge
XWD14 BL14 BLB14 D14 WEN_COL VDD VSS writedrv
XSA14 BL14 BLB14 SAE_COL Q14 VDD VSS senseamp
XPRE15 BL15 BLB15 PRE_COL VDD precharge
XWD15 BL15 BLB15 D15 WEN_COL VDD VSS writedrv
XSA15 BL15 BLB15 SAE_COL Q15 VDD VSS senseamp
.ends baolatch

* UNSELECTED CELLS OF COLUMNS 0 TO 14
.subckt bitline_load BL BLB VSS
* 15 access devices a bitline, off, with the storage side at VSS for the worst leakage
XN5 BLB VSS VSS VSS sg13_lv_nmos w=45u l=0.13u ad=8.55p as=15.3p pd=56.4u ps=110.4u  ; 15 x N5, each folded around its own bitline contact
XN6 BL VSS VSS VSS sg13_lv_nmos w=45u l=0.13u ad=8.55p as=15.3p pd=56.4u ps=110.4u   ; 15 x N6
XCBL BL VSS cparasitic c=17f  ; bitline wiring of the drawn column, scaled to its 145 um
XCBLB BLB VSS cparasitic c=19f
.ends bitline_load

* UNSELECTED CELLS OF ROWS 0 TO 14
.subckt row_load WL VDDC VSS
* Columns 0 to 14 give 30 access gates a row. Channel ends at VSS give the full inverted gate load.
XNG VSS WL VSS VSS sg13_lv_nmos w=90u l=0.13u ad=30.6p as=30.6p pd=200.4u ps=200.4u  ; 30 x N5 and N6
XCWL WL VSS cparasitic c=16f  ; 1.08 fF of extracted wordline a cell
XCVC VDDC VSS cparasitic c=90f  ; 3.2 fF of extracted rail a cell, and the P1 and P4 sources
.ends row_load

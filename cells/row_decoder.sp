.subckt row_decoder AR0 AR1 AR2 AR3 WLEN ISO WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL VDDP VDD VSS

* address complements
xia0 AR0 a0b VDDP VSS row_decoder_inv
xia1 AR1 a1b VDDP VSS row_decoder_inv
xia2 AR2 a2b VDDP VSS row_decoder_inv
xia3 AR3 a3b VDDP VSS row_decoder_inv

* enable, blocked while ISO is high
* ISO swings to VDD, which is at or above VDDP, so it drives the VDDP gate directly.
xiso ISO isob VDDP VSS row_decoder_inv
xen1 WLEN isob enb VDDP VSS row_decoder_nand2 wn=0.6u wp=0.6u
* drives the enable input of five nand3 gates
xen2 enb en VDDP VSS row_decoder_inv wn=1.2u wp=2.4u

* low-order predecode with enable, active low
xpl0 a1b a0b en lo0 VDDP VSS row_decoder_nand3
xpl1 a1b AR0 en lo1 VDDP VSS row_decoder_nand3
xpl2 AR1 a0b en lo2 VDDP VSS row_decoder_nand3
xpl3 AR1 AR0 en lo3 VDDP VSS row_decoder_nand3

* high-order predecode, active low
xph0 a3b a2b hi0 VDDP VSS row_decoder_nand2
xph1 a3b AR2 hi1 VDDP VSS row_decoder_nand2
xph2 AR3 a2b hi2 VDDP VSS row_decoder_nand2
xph3 AR3 AR2 hi3 VDDP VSS row_decoder_nand2

* rows
xr0  lo0 hi0 WL0  ISO VDDP VSS row_decoder_row
xr1  lo1 hi0 WL1  ISO VDDP VSS row_decoder_row
xr2  lo2 hi0 WL2  ISO VDDP VSS row_decoder_row
xr3  lo3 hi0 WL3  ISO VDDP VSS row_decoder_row
xr4  lo0 hi1 WL4  ISO VDDP VSS row_decoder_row
xr5  lo1 hi1 WL5  ISO VDDP VSS row_decoder_row
xr6  lo2 hi1 WL6  ISO VDDP VSS row_decoder_row
xr7  lo3 hi1 WL7  ISO VDDP VSS row_decoder_row
xr8  lo0 hi2 WL8  ISO VDDP VSS row_decoder_row
xr9  lo1 hi2 WL9  ISO VDDP VSS row_decoder_row
xr10 lo2 hi2 WL10 ISO VDDP VSS row_decoder_row
xr11 lo3 hi2 WL11 ISO VDDP VSS row_decoder_row
xr12 lo0 hi3 WL12 ISO VDDP VSS row_decoder_row
xr13 lo1 hi3 WL13 ISO VDDP VSS row_decoder_row
xr14 lo2 hi3 WL14 ISO VDDP VSS row_decoder_row
xr15 lo3 hi3 WL15 ISO VDDP VSS row_decoder_row

* replica row
xplr VDDP VDDP en lor VDDP VSS row_decoder_nand3
xphr VDDP VDDP hir VDDP VSS row_decoder_nand2
xrr  lor hir RWL ISO VDDP VSS row_decoder_row

* replica predecode lines see the fanout of four rows, like the real ones
xdl1 lor VDDP dl1 VDDP VSS row_decoder_nor2
xdl2 lor VDDP dl2 VDDP VSS row_decoder_nor2
xdl3 lor VDDP dl3 VDDP VSS row_decoder_nor2
xdh1 VDDP hir dh1 VDDP VSS row_decoder_nor2
xdh2 VDDP hir dh2 VDDP VSS row_decoder_nor2
xdh3 VDDP hir dh3 VDDP VSS row_decoder_nor2

* dummy wordline, 16 tied cells with their bitlines held at VDD
xrc0  VDD VDD RWL VDD VSS replica_cell
xrc1  VDD VDD RWL VDD VSS replica_cell
xrc2  VDD VDD RWL VDD VSS replica_cell
xrc3  VDD VDD RWL VDD VSS replica_cell
xrc4  VDD VDD RWL VDD VSS replica_cell
xrc5  VDD VDD RWL VDD VSS replica_cell
xrc6  VDD VDD RWL VDD VSS replica_cell
xrc7  VDD VDD RWL VDD VSS replica_cell
xrc8  VDD VDD RWL VDD VSS replica_cell
xrc9  VDD VDD RWL VDD VSS replica_cell
xrc10 VDD VDD RWL VDD VSS replica_cell
xrc11 VDD VDD RWL VDD VSS replica_cell
xrc12 VDD VDD RWL VDD VSS replica_cell
xrc13 VDD VDD RWL VDD VSS replica_cell
xrc14 VDD VDD RWL VDD VSS replica_cell
xrc15 VDD VDD RWL VDD VSS replica_cell
.ends row_decoder

* nor2 into a two-inverter driver for 32 access gates and 16 cells of wire
* The clamp runs from VSS with its gate on ISO, so it holds the line low while VDDP is off or ramping.
.subckt row_decoder_row LO HI WL ISO VDDP VSS
* small select gate, it loads each predecode line four times
xsel LO HI sel VDDP VSS row_decoder_nor2 wn=0.3u wp=1.2u
* fanout of about three into the output stage
xd1  sel selb VDDP VSS row_decoder_inv wn=0.45u wp=0.9u
* 3 um pull-up for about 23 fF of wordline (measured charge of 16 cells), rise near 40 ps
xd2  selb WL VDDP VSS row_decoder_inv wn=1.2u wp=3.0u
* clamp 0.6 um, holds the idle line against leakage and coupling while VDDP is off
xcl  WL ISO VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
.ends row_decoder_row

.subckt row_decoder_inv A Y VDDP VSS wn=0.3u wp=0.6u
xn Y A VSS  VSS  sg13_lv_nmos w={wn} l=0.13u ad={wn*0.29e-6} as={wn*0.29e-6} pd={2*(wn+0.29e-6)} ps={2*(wn+0.29e-6)}
xp Y A VDDP VDDP sg13_lv_pmos w={wp} l=0.13u ad={wp*0.29e-6} as={wp*0.29e-6} pd={2*(wp+0.29e-6)} ps={2*(wp+0.29e-6)}
.ends row_decoder_inv

* series nmos three times a unit pull-down, C nearest the output for the late enable
* each output drives four row gates
.subckt row_decoder_nand3 A B C Y VDDP VSS wn=0.9u wp=0.6u
xna n1 A VSS VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.29e-6} as={wn*0.29e-6} pd={2*(wn+0.29e-6)} ps={2*(wn+0.29e-6)}
xnb n2 B n1  VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.29e-6} as={wn*0.29e-6} pd={2*(wn+0.29e-6)} ps={2*(wn+0.29e-6)}
xnc Y  C n2  VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.29e-6} as={wn*0.29e-6} pd={2*(wn+0.29e-6)} ps={2*(wn+0.29e-6)}
xpa Y A VDDP VDDP sg13_lv_pmos w={wp} l=0.13u ad={wp*0.29e-6} as={wp*0.29e-6} pd={2*(wp+0.29e-6)} ps={2*(wp+0.29e-6)}
xpb Y B VDDP VDDP sg13_lv_pmos w={wp} l=0.13u ad={wp*0.29e-6} as={wp*0.29e-6} pd={2*(wp+0.29e-6)} ps={2*(wp+0.29e-6)}
xpc Y C VDDP VDDP sg13_lv_pmos w={wp} l=0.13u ad={wp*0.29e-6} as={wp*0.29e-6} pd={2*(wp+0.29e-6)} ps={2*(wp+0.29e-6)}
.ends row_decoder_nand3

.subckt row_decoder_nand2 A B Y VDDP VSS wn=0.6u wp=0.6u
xna n1 A VSS VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.29e-6} as={wn*0.29e-6} pd={2*(wn+0.29e-6)} ps={2*(wn+0.29e-6)}
xnb Y  B n1  VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.29e-6} as={wn*0.29e-6} pd={2*(wn+0.29e-6)} ps={2*(wn+0.29e-6)}
xpa Y A VDDP VDDP sg13_lv_pmos w={wp} l=0.13u ad={wp*0.29e-6} as={wp*0.29e-6} pd={2*(wp+0.29e-6)} ps={2*(wp+0.29e-6)}
xpb Y B VDDP VDDP sg13_lv_pmos w={wp} l=0.13u ad={wp*0.29e-6} as={wp*0.29e-6} pd={2*(wp+0.29e-6)} ps={2*(wp+0.29e-6)}
.ends row_decoder_nand2

* series pmos four times a unit pull-up for the rising select
.subckt row_decoder_nor2 A B Y VDDP VSS wn=0.3u wp=1.2u
xna Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.29e-6} as={wn*0.29e-6} pd={2*(wn+0.29e-6)} ps={2*(wn+0.29e-6)}
xnb Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.29e-6} as={wn*0.29e-6} pd={2*(wn+0.29e-6)} ps={2*(wn+0.29e-6)}
xpa p1 A VDDP VDDP sg13_lv_pmos w={wp} l=0.13u ad={wp*0.29e-6} as={wp*0.29e-6} pd={2*(wp+0.29e-6)} ps={2*(wp+0.29e-6)}
xpb Y  B p1   VDDP sg13_lv_pmos w={wp} l=0.13u ad={wp*0.29e-6} as={wp*0.29e-6} pd={2*(wp+0.29e-6)} ps={2*(wp+0.29e-6)}
.ends row_decoder_nor2

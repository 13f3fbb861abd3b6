.include gates.sp

.subckt row_decoder AR0 AR1 AR2 AR3 WLEN ISO WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL VDDP VDD VSS

* address complements
xia0 a0b AR0 VDDP VSS gate_inv
xia1 a1b AR1 VDDP VSS gate_inv
xia2 a2b AR2 VDDP VSS gate_inv
xia3 a3b AR3 VDDP VSS gate_inv

* rows blocked while ISO is high
* ISO swings to VDD, which is at or above VDDP, so it drives the VDDP gate directly. The 1.2 um pull-down
* closes every row within a few tens of ps of ISO rising, even if WLEN pulses at that moment.
xiso isob ISO VDDP VSS gate_inv wn=1.2u wp=1.2u

* predecode, active low, each line loads four rows
xpl0 lo0 a1b a0b VDDP VSS gate_nand2
xpl1 lo1 a1b AR0 VDDP VSS gate_nand2
xpl2 lo2 AR1 a0b VDDP VSS gate_nand2
xpl3 lo3 AR1 AR0 VDDP VSS gate_nand2
xph0 hi0 a3b a2b VDDP VSS gate_nand2
xph1 hi1 a3b AR2 VDDP VSS gate_nand2
xph2 hi2 AR3 a2b VDDP VSS gate_nand2
xph3 hi3 AR3 AR2 VDDP VSS gate_nand2

* rows
xr0  lo0 hi0 WL0  isob WLEN ISO VDDP VSS row_decoder_row
xr1  lo1 hi0 WL1  isob WLEN ISO VDDP VSS row_decoder_row
xr2  lo2 hi0 WL2  isob WLEN ISO VDDP VSS row_decoder_row
xr3  lo3 hi0 WL3  isob WLEN ISO VDDP VSS row_decoder_row
xr4  lo0 hi1 WL4  isob WLEN ISO VDDP VSS row_decoder_row
xr5  lo1 hi1 WL5  isob WLEN ISO VDDP VSS row_decoder_row
xr6  lo2 hi1 WL6  isob WLEN ISO VDDP VSS row_decoder_row
xr7  lo3 hi1 WL7  isob WLEN ISO VDDP VSS row_decoder_row
xr8  lo0 hi2 WL8  isob WLEN ISO VDDP VSS row_decoder_row
xr9  lo1 hi2 WL9  isob WLEN ISO VDDP VSS row_decoder_row
xr10 lo2 hi2 WL10 isob WLEN ISO VDDP VSS row_decoder_row
xr11 lo3 hi2 WL11 isob WLEN ISO VDDP VSS row_decoder_row
xr12 lo0 hi3 WL12 isob WLEN ISO VDDP VSS row_decoder_row
xr13 lo1 hi3 WL13 isob WLEN ISO VDDP VSS row_decoder_row
xr14 lo2 hi3 WL14 isob WLEN ISO VDDP VSS row_decoder_row
xr15 lo3 hi3 WL15 isob WLEN ISO VDDP VSS row_decoder_row

* replica row, always selected, a NAND2 in place of the NAND3 and 1.5 times the driver pull-up, so
* RWL leads the wordlines (by about 180 ps at ss)
* Its load is the 16 replica cells of the control block, the gate load and wire of a wordline.
xrsel rsel_b isob WLEN VDDP VSS gate_nand2 wn=1.2u wp=1.2u
xrdrv RWL rsel_b VDDP VSS gate_inv wn=2.4u wp=4.5u
xrcl  RWL ISO VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u

* estimated wire of the WLEN line along 17 rows
cwlen WLEN VSS 5f
.ends row_decoder

* select, enable and a driver for 32 access gates and 16 cells of wire
* The clamp runs from VSS with its gate on ISO, so it holds the line low while VDDP is off or ramping.
.subckt row_decoder_row LO HI WL ISOB WLEN ISO VDDP VSS
xsel sel LO HI VDDP VSS gate_nor2 wn=0.3u wp=1.2u
* WLEN nearest the output, since it arrives after the address; 3 um pull-ups for the driver's gate
xen  selb ISOB sel WLEN VDDP VSS gate_nand3 wn=1.2u wp=3u
* 3 um pull-up for about 47 fF of wordline and a 4.8 um pull-down, so that the wordline falls two fast
* gates after WLEN, just after SAE
* The heavier gate slows the rise, which makes RWL lead by about 180 ps rather than 100 ps at ss.
xdrv WL selb VDDP VSS gate_inv wn=4.8u wp=3.0u
* clamp 0.6 um, holds the idle line against leakage and coupling while VDDP is off
xcl  WL ISO VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
.ends row_decoder_row

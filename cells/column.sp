.subckt column BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N DW WEN BOOST SAE SAI SO SOB FEN VDD VDDP VSSA VSS

* array
xcell0 BL BLB WL0 VDD VSSA VSS bitcell
xcell1 BL BLB WL1 VDD VSSA VSS bitcell
xcell2 BL BLB WL2 VDD VSSA VSS bitcell
xcell3 BL BLB WL3 VDD VSSA VSS bitcell
xcell4 BL BLB WL4 VDD VSSA VSS bitcell
xcell5 BL BLB WL5 VDD VSSA VSS bitcell
xcell6 BL BLB WL6 VDD VSSA VSS bitcell
xcell7 BL BLB WL7 VDD VSSA VSS bitcell
xcell8 BL BLB WL8 VDD VSSA VSS bitcell
xcell9 BL BLB WL9 VDD VSSA VSS bitcell
xcell10 BL BLB WL10 VDD VSSA VSS bitcell
xcell11 BL BLB WL11 VDD VSSA VSS bitcell
xcell12 BL BLB WL12 VDD VSSA VSS bitcell
xcell13 BL BLB WL13 VDD VSSA VSS bitcell
xcell14 BL BLB WL14 VDD VSSA VSS bitcell
xcell15 BL BLB WL15 VDD VSSA VSS bitcell

* array rail: footer on in every state but retention, clamp
xrail VSSA FEN VSS array_rail

* periphery
xpre BL BLB PRE_N VDDP precharge
xwd  BL BLB DW WEN BOOST VDDP VSS write_driver
xsa  BL BLB SAE SAI SO SOB VDDP VSS sense_amp

.ends column

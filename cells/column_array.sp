.subckt column_array BL0 BL1 BL2 BLB0 BLB1 BLB2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11
+ WL12 WL13 WL14 WL15 PRE_N DW0 DW1 DW2 WEN0 WEN1 WEN2 BOOST0 BOOST1 BOOST2 SAE SAI SO0 SO1 SO2 SOB0
+ SOB1 SOB2 FEN VDD VDDP VSSA VSS

* three abutted columns, the middle one mirrored; rows, rails and control lines are shared
xcol0 BL0 BLB0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N DW0 WEN0
+ BOOST0 SAE SAI SO0 SOB0 FEN VDD VDDP VSSA VSS column
xcol1 BL1 BLB1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N DW1 WEN1
+ BOOST1 SAE SAI SO1 SOB1 FEN VDD VDDP VSSA VSS column
xcol2 BL2 BLB2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N DW2 WEN2
+ BOOST2 SAE SAI SO2 SOB2 FEN VDD VDDP VSSA VSS column
.ends column_array

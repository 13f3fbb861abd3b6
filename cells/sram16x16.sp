.subckt sram16x16 CLK CS WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 SLEEP ISO RET VDD VSS

* switched periphery supply
xheader SLEEP RET VDD VDDP FEN VSS power_header

* control and row decoder
xcontrol CLK CS WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 ISO RWL AR0 AR1 AR2 AR3 DW0 DW1 DW2 DW3 DW4 DW5 DW6 DW7 DW8 DW9 DW10 DW11 DW12 DW13 DW14 DW15 WLEN PRE_N WEN BOOST SAE SAI QLE VDDP VDD VSS control
xdecoder AR0 AR1 AR2 AR3 WLEN ISO WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL VDDP VDD VSS row_decoder

* columns, their VSSA rails joined at the array's edge
xcolumn0 BL0 BLB0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N DW0 WEN BOOST SAE SAI SO0 SOB0 FEN VDD VDDP VSSA VSS column
xcolumn1 BL1 BLB1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N DW1 WEN BOOST SAE SAI SO1 SOB1 FEN VDD VDDP VSSA VSS column
xcolumn2 BL2 BLB2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N DW2 WEN BOOST SAE SAI SO2 SOB2 FEN VDD VDDP VSSA VSS column
xcolumn3 BL3 BLB3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N DW3 WEN BOOST SAE SAI SO3 SOB3 FEN VDD VDDP VSSA VSS column
xcolumn4 BL4 BLB4 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N DW4 WEN BOOST SAE SAI SO4 SOB4 FEN VDD VDDP VSSA VSS column
xcolumn5 BL5 BLB5 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N DW5 WEN BOOST SAE SAI SO5 SOB5 FEN VDD VDDP VSSA VSS column
xcolumn6 BL6 BLB6 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N DW6 WEN BOOST SAE SAI SO6 SOB6 FEN VDD VDDP VSSA VSS column
xcolumn7 BL7 BLB7 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N DW7 WEN BOOST SAE SAI SO7 SOB7 FEN VDD VDDP VSSA VSS column
xcolumn8 BL8 BLB8 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N DW8 WEN BOOST SAE SAI SO8 SOB8 FEN VDD VDDP VSSA VSS column
xcolumn9 BL9 BLB9 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N DW9 WEN BOOST SAE SAI SO9 SOB9 FEN VDD VDDP VSSA VSS column
xcolumn10 BL10 BLB10 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N DW10 WEN BOOST SAE SAI SO10 SOB10 FEN VDD VDDP VSSA VSS column
xcolumn11 BL11 BLB11 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N DW11 WEN BOOST SAE SAI SO11 SOB11 FEN VDD VDDP VSSA VSS column
xcolumn12 BL12 BLB12 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N DW12 WEN BOOST SAE SAI SO12 SOB12 FEN VDD VDDP VSSA VSS column
xcolumn13 BL13 BLB13 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N DW13 WEN BOOST SAE SAI SO13 SOB13 FEN VDD VDDP VSSA VSS column
xcolumn14 BL14 BLB14 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N DW14 WEN BOOST SAE SAI SO14 SOB14 FEN VDD VDDP VSSA VSS column
xcolumn15 BL15 BLB15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N DW15 WEN BOOST SAE SAI SO15 SOB15 FEN VDD VDDP VSSA VSS column

* output latches on VDD
xlatch0 SO0 SOB0 QLE ISO Q0 VDD VSS output_latch
xlatch1 SO1 SOB1 QLE ISO Q1 VDD VSS output_latch
xlatch2 SO2 SOB2 QLE ISO Q2 VDD VSS output_latch
xlatch3 SO3 SOB3 QLE ISO Q3 VDD VSS output_latch
xlatch4 SO4 SOB4 QLE ISO Q4 VDD VSS output_latch
xlatch5 SO5 SOB5 QLE ISO Q5 VDD VSS output_latch
xlatch6 SO6 SOB6 QLE ISO Q6 VDD VSS output_latch
xlatch7 SO7 SOB7 QLE ISO Q7 VDD VSS output_latch
xlatch8 SO8 SOB8 QLE ISO Q8 VDD VSS output_latch
xlatch9 SO9 SOB9 QLE ISO Q9 VDD VSS output_latch
xlatch10 SO10 SOB10 QLE ISO Q10 VDD VSS output_latch
xlatch11 SO11 SOB11 QLE ISO Q11 VDD VSS output_latch
xlatch12 SO12 SOB12 QLE ISO Q12 VDD VSS output_latch
xlatch13 SO13 SOB13 QLE ISO Q13 VDD VSS output_latch
xlatch14 SO14 SOB14 QLE ISO Q14 VDD VSS output_latch
xlatch15 SO15 SOB15 QLE ISO Q15 VDD VSS output_latch

* estimated wire load of the column control lines, 70 um each
cw_pre_n PRE_N VSS 14f
cw_wen WEN VSS 14f
cw_boost BOOST VSS 14f
cw_sae SAE VSS 14f
cw_sai SAI VSS 14f
cw_qle QLE VSS 14f
cw_fen FEN VSS 14f
.ends sram16x16

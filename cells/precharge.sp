.subckt precharge BL BLB PRE_N VDDP

* pull-ups, 30 fF from 0 V to 50 mV below vddp in 0.23 ns at ss
xpu_bl  BL  PRE_N VDDP VDDP sg13_lv_pmos w=1.50u l=0.13u ad=0.51p as=0.285p pd=3.68u ps=1.88u
xpu_blb BLB PRE_N VDDP VDDP sg13_lv_pmos w=1.50u l=0.13u ad=0.51p as=0.285p pd=3.68u ps=1.88u

* equaliser, smaller as it only shares charge between the two lines
xeq     BL  PRE_N BLB  VDDP sg13_lv_pmos w=1.00u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends precharge

.subckt precharge BL BLB PRE_N VDDP

* pull-ups, 30 fF from 0 V to 50 mV below vddp in 0.23 ns at ss
xpu_bl  BL  PRE_N VDDP VDDP sg13_lv_pmos w=1.50u l=0.13u ad=0.435p as=0.435p pd=3.58u ps=3.58u
xpu_blb BLB PRE_N VDDP VDDP sg13_lv_pmos w=1.50u l=0.13u ad=0.435p as=0.435p pd=3.58u ps=3.58u

* equaliser, smaller as it only shares charge between the two lines
xeq     BL  PRE_N BLB  VDDP sg13_lv_pmos w=1.00u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
.ends precharge

.subckt bitcell BL BLB WL VDD VSS

* storage latch, cell ratio pd/pg 1.5 and pull-up ratio pu/pg 0.5
xpd_q   Q  QB VSS VSS sg13_lv_nmos w=0.45u l=0.13u ad=0.117p as=0.117p pd=1.42u ps=1.42u
xpd_qb  QB Q  VSS VSS sg13_lv_nmos w=0.45u l=0.13u ad=0.117p as=0.117p pd=1.42u ps=1.42u
xpu_q   Q  QB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.039p as=0.039p pd=0.82u ps=0.82u
xpu_qb  QB Q  VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.039p as=0.039p pd=0.82u ps=0.82u

* access devices, 0.30 x 0.13 um: sigma vt about 20 mV
xpg_q   BL  WL Q  VSS sg13_lv_nmos w=0.30u l=0.13u ad=0.078p as=0.078p pd=1.12u ps=1.12u
xpg_qb  BLB WL QB VSS sg13_lv_nmos w=0.30u l=0.13u ad=0.078p as=0.078p pd=1.12u ps=1.12u

.ends bitcell

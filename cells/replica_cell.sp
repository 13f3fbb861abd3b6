.subckt replica_cell BL BLB WL VDD VSS

* bitcell devices and sizes, with the Q-side pull-down gate tied to VDD so Q holds 0 from power-up
xpd_q   Q  VDD VSS VSS sg13_lv_nmos w=0.45u l=0.13u ad=0.117p as=0.117p pd=1.42u ps=1.42u
xpd_qb  QB Q   VSS VSS sg13_lv_nmos w=0.45u l=0.13u ad=0.117p as=0.117p pd=1.42u ps=1.42u
xpu_q   Q  VDD VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.039p as=0.039p pd=0.82u ps=0.82u
xpu_qb  QB Q   VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.039p as=0.039p pd=0.82u ps=0.82u
xpg_q   BL  WL Q  VSS sg13_lv_nmos w=0.30u l=0.13u ad=0.078p as=0.078p pd=1.12u ps=1.12u
xpg_qb  BLB WL QB VSS sg13_lv_nmos w=0.30u l=0.13u ad=0.078p as=0.078p pd=1.12u ps=1.12u

* estimated wire load, as in the bitcell
cwbl  BL  VSS 0.32f
cwblb BLB VSS 0.32f
cwwl  WL  VSS 0.65f
.ends replica_cell

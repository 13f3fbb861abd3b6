.subckt bitcell BL BLB WL VDD VSSA VSS

* storage latch, cell ratio pd/pg 1.5 and pull-up ratio pu/pg 0.5
* pull-down sources on the array's rail, bodies on the substrate, so retention back-biases them
xpd_q   Q  QB VSSA VSS sg13_lv_nmos w=0.45u l=0.13u ad=0.153p as=0.0855p pd=1.58u ps=0.83u
xpd_qb  QB Q  VSSA VSS sg13_lv_nmos w=0.45u l=0.13u ad=0.153p as=0.0855p pd=1.58u ps=0.83u
xpu_q   Q  QB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.1005p as=0.0555p pd=1.34u ps=0.74u
xpu_qb  QB Q  VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.1005p as=0.0555p pd=1.34u ps=0.74u

* access devices, 0.30 x 0.13 um: sigma vt about 20 mV
xpg_q   BL  WL Q  VSS sg13_lv_nmos w=0.30u l=0.13u ad=0.057p as=0.102p pd=0.68u ps=1.28u
xpg_qb  BLB WL QB VSS sg13_lv_nmos w=0.30u l=0.13u ad=0.057p as=0.102p pd=0.68u ps=1.28u
.ends bitcell

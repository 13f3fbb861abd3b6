.subckt output_latch SO SOB QLE ISO Q VDD VSS

* isolation gate, minimum as it drives one gate
xison_n  ISON ISO VSS VSS sg13_lv_nmos w=0.30u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xison_p  ISON ISO VDD VDD sg13_lv_pmos w=0.60u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u

* write stack, SO pulls QN low for a 1 and SOB pulls QP low for a 0; the ISON device
* is at the foot so inputs floating from the collapsed VDDP domain see no path to VSS
xset     QN  SO  MID  VSS sg13_lv_nmos w=1.00u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xreset   QP  SOB MID  VSS sg13_lv_nmos w=1.00u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xenable  MID QLE FOOT VSS sg13_lv_nmos w=2.00u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xfoot    FOOT ISON VSS VSS sg13_lv_nmos w=2.00u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u

* storage pair, minimum pull-ups so the stack overwrites it at the low end of the VDDP range
xkeep_qn_n QN QP VSS VSS sg13_lv_nmos w=0.30u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xkeep_qn_p QN QP VDD VDD sg13_lv_pmos w=0.30u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xkeep_qp_n QP QN VSS VSS sg13_lv_nmos w=0.30u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xkeep_qp_p QP QN VDD VDD sg13_lv_pmos w=0.30u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u

* output driver, kit inv_1 strength
xq_n     Q   QN  VSS VSS sg13_lv_nmos w=0.74u l=0.13u ad=0.2146p as=0.2146p pd=2.06u ps=2.06u
xq_p     Q   QN  VDD VDD sg13_lv_pmos w=1.12u l=0.13u ad=0.3248p as=0.3248p pd=2.82u ps=2.82u
.ends output_latch

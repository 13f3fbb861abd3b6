.subckt sense_amp BL BLB SAE SAI SO SOB VDDP VSS

* isolation, small so the bitlines see little junction and gate load
xiso_bl  BL  SAI SN  VDDP sg13_lv_pmos w=0.50u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xiso_blb BLB SAI SNB VDDP sg13_lv_pmos w=0.50u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* latch pair, 0.6 um2 each: 7.5 mV offset sigma at tt extracted against 12 mV, at half the node charge of 1.2 um2
xn_sn    SN  SNB TAIL VSS sg13_lv_nmos w=2.00u l=0.30u ad=0.68p as=0.68p pd=5.36u ps=5.36u
xn_snb   SNB SN  TAIL VSS sg13_lv_nmos w=2.00u l=0.30u ad=0.68p as=0.68p pd=5.36u ps=5.36u

* restoring pair, 0.6 um2 each, matched to the latch pair
xp_sn    SN  SNB VDDP VDDP sg13_lv_pmos w=2.00u l=0.30u ad=0.68p as=0.68p pd=5.36u ps=5.36u
xp_snb   SNB SN  VDDP VDDP sg13_lv_pmos w=2.00u l=0.30u ad=0.68p as=0.68p pd=5.36u ps=5.36u

* tail, sized for a 160 ps decision at ss with 200 mV of split
xtail    TAIL SAE VSS VSS sg13_lv_nmos w=2.00u l=0.13u ad=0.38p as=0.68p pd=2.76u ps=5.36u

* output buffers, one per latch node for equal loading, 1:2 for even edges
xso_n    SO  SNB VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xso_p    SO  SNB VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsob_n   SOB SN  VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsob_p   SOB SN  VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends sense_amp

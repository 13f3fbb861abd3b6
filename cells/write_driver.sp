.subckt write_driver BL BLB DW WEN BOOST VDDP VSS

* data select, minimum logic
* the active-low selects also drive the keepers of the opposite bitline
xdw_n     DWN   DW    VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xdw_p     DWN   DW    VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

xselbl_na SELBL_N WEN  SELBL_X VSS sg13_lv_nmos w=0.60u l=0.13u ad=0.204p as=0.114p pd=1.88u ps=0.98u
xselbl_nb SELBL_X DWN  VSS     VSS sg13_lv_nmos w=0.60u l=0.13u ad=0.114p as=0.204p pd=0.98u ps=1.88u
xselbl_pa SELBL_N WEN  VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ad=0.114p as=0.204p pd=0.98u ps=1.88u
xselbl_pb SELBL_N DWN  VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ad=0.114p as=0.204p pd=0.98u ps=1.88u

xselblb_na SELBLB_N WEN SELBLB_X VSS sg13_lv_nmos w=0.60u l=0.13u ad=0.204p as=0.114p pd=1.88u ps=0.98u
xselblb_nb SELBLB_X DW  VSS      VSS sg13_lv_nmos w=0.60u l=0.13u ad=0.114p as=0.204p pd=0.98u ps=1.88u
xselblb_pa SELBLB_N WEN VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ad=0.114p as=0.204p pd=0.98u ps=1.88u
xselblb_pb SELBLB_N DW  VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ad=0.114p as=0.204p pd=0.98u ps=1.88u

* pass gate drivers, 2:1 for even edges
xgbl_n    GBL  SELBL_N  VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xgbl_p    GBL  SELBL_N  VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xgblb_n   GBLB SELBLB_N VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xgblb_p   GBLB SELBLB_N VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* pass devices, 0-side at 50 mV 0.26 ns after wen at sf
* wider adds junction to the boosted node
xpass_bl  BL  GBL  NBL VSS sg13_lv_nmos w=1.50u l=0.13u ad=0.51p as=0.285p pd=3.68u ps=1.88u
xpass_blb BLB GBLB NBL VSS sg13_lv_nmos w=1.50u l=0.13u ad=0.51p as=0.285p pd=3.68u ps=1.88u

* 1-side keepers, hold the high bitline within 10 mV of vddp through the boost
* needed because the off pass device sees +0.15 V gate to source
xkeep_bl  BL  SELBLB_N VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xkeep_blb BLB SELBL_N  VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* footer, off one stage after boost rises, 2 um for the series pull-down
xbst_n    BOOST_N BOOST VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xbst_p    BOOST_N BOOST VDDP VDDP sg13_lv_pmos w=1.20u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xfoot     NBL BOOST_N VSS VSS sg13_lv_nmos w=2.00u l=0.13u ad=0.38p as=0.68p pd=2.76u ps=5.36u

* plate driver two stages behind the footer gate, 60 ps later at sf
* 2 um pull-down for a 27 ps fall at sf and 34 ps at ss
xdly_n    BOOST_D BOOST_N VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xdly_p    BOOST_D BOOST_N VDDP VDDP sg13_lv_pmos w=1.20u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xplate_n  PLATE BOOST_D VSS  VSS  sg13_lv_nmos w=2.00u l=0.13u ad=0.38p as=0.68p pd=2.76u ps=5.36u
xplate_p  PLATE BOOST_D VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u ad=0.38p as=0.68p pd=2.76u ps=5.36u

* boost capacitor, 4.45 fF: -125.9 mV at sf and -173.5 mV at fs on the extracted column, written cell on
xcb       NBL PLATE cap_cmim w=1.67u l=1.67u
.ends write_driver

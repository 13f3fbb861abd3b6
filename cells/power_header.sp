.subckt power_header SLEEP RET VDD VDDP FEN VSS

* gate driver on vdd, SLEEP high drives GATE high and the header off
xpre_n  SLEEPN SLEEP VSS VSS sg13_lv_nmos w=0.50u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xpre_p  SLEEPN SLEEP VDD VDD sg13_lv_pmos w=1.00u l=0.30u ad=0.29p as=0.29p pd=2.58u ps=2.58u

* strong turn-off, starved turn-on: the narrow pull-down slews the gate so VDDP ramps in 5 to
* 12 ns; a long one would leak more, since the lv nmos leaks more per um at longer L
xoff_p  GATE SLEEPN VDD VDD sg13_lv_pmos w=4.00u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xon_n   GATE SLEEPN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u

* once the gate is below mid rail VDDP is up, so a strong pull-down finishes the turn-on
* and the header reaches its full conductance in a few ns rather than the starved tail
xsense_n KICK GATE VSS VSS sg13_lv_nmos w=0.30u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xsense_p KICK GATE VDD VDD sg13_lv_pmos w=0.30u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xkick_n  GATE KICK KICKS VSS sg13_lv_nmos w=2.00u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xkick_en KICKS SLEEPN VSS VSS sg13_lv_nmos w=2.00u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u

* header
xhdr    VDDP GATE VDD VDD sg13_lv_pmos w=450u l=0.30u ng=90 ad=130.5p as=130.5p pd=900.58u ps=900.58u

* footer enable on vdd, low only in retention (SLEEP and RET high)
xfen_pa FEN SLEEP VDD VDD sg13_lv_pmos w=2.00u l=0.30u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xfen_pb FEN RET   VDD VDD sg13_lv_pmos w=2.00u l=0.30u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xfen_na FEN SLEEP FENX VSS sg13_lv_nmos w=1.00u l=0.13u ad=0.29p as=0.145p pd=2.58u ps=1.29u
xfen_nb FENX RET  VSS  VSS sg13_lv_nmos w=1.00u l=0.13u ad=0.145p as=0.29p pd=1.29u ps=2.58u
.ends power_header

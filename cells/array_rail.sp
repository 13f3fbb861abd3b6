.subckt array_rail VSSA FEN VSS

* footer, 7.3 mV at 40 uA (one cell reading) at ss 85 C
* L 0.13 um: longer nmos leak more here, and its off-current is part of the clamp
xfoot  VSSA FEN VSS VSS sg13_lv_nmos w=5.00u l=0.13u ng=2 ad=0.475p as=0.95p pd=5.38u ps=10.76u

* clamp, diode-connected, sets VSSA with the footers off
xclamp VSSA VSSA VSS VSS sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
.ends array_rail

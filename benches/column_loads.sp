* column loads: capacitance of the bitlines and the shared lines of one column and its output latch

.include cells/column.sp
.include cells/output_latch.sp

xcol bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n dw wen boost sae sai so sob vdd vdd vddp vssa 0 column

vdd  vdd  0 {vdd}
vddp vddp 0 {vdd}
xlat  so sob qle iso q vdd 0 output_latch
viso  iso 0 0

* idle column: precharge off, amplifier isolated, footer on, wordlines low; each line in turn
* is stepped by its own source and its charge is integrated over the step
.param tr=0.2n
vbl   bl    0 pwl(0 {vdd} 1n {vdd} {1n+tr} 0)
vblb  blb   0 pwl(0 {vdd} 3n {vdd} {3n+tr} 0)
vpre  pre_n 0 pwl(0 {vdd} 5n {vdd} {5n+tr} 0 7n 0 {7n+tr} {vdd})
vsai  sai   0 pwl(0 {vdd} 9n {vdd} {9n+tr} 0 11n 0 {11n+tr} {vdd})
vsae  sae   0 pwl(0 0 13n 0 {13n+tr} {vdd})
vwen  wen   0 pwl(0 0 15n 0 {15n+tr} {vdd})
vboost boost 0 pwl(0 0 17n 0 {17n+tr} {vdd})
vwl3  wl3   0 pwl(0 0 19n 0 {19n+tr} {vdd})
vdw   dw    0 pwl(0 {vdd} 21n {vdd} {21n+tr} 0)
vqle  qle   0 pwl(0 0 23n 0 {23n+tr} {vdd})
vwl0 wl0 0 0
vwl1 wl1 0 0
vwl2 wl2 0 0
vwl4 wl4 0 0
vwl5 wl5 0 0
vwl6 wl6 0 0
vwl7 wl7 0 0
vwl8 wl8 0 0
vwl9 wl9 0 0
vwl10 wl10 0 0
vwl11 wl11 0 0
vwl12 wl12 0 0
vwl13 wl13 0 0
vwl14 wl14 0 0
vwl15 wl15 0 0

.ic v(xcol.xcell3.q)=0 v(xcol.xcell3.qb)={vdd}
.ic v(xcol.xsa.sn)={vdd} v(xcol.xsa.snb)={vdd}

.control
set num_threads=1
tran 2p 25n

* charge into each line over its step, positive for a line that charges as it rises
let swing = v(vdd)[0]
let qbl = 0
let qblb = 0
meas tran qbl integ i(vbl) from=1n to=2n
meas tran qblb integ i(vblb) from=3n to=4n
meas tran qpre integ i(vpre) from=5n to=6n
meas tran qsai integ i(vsai) from=9n to=10n
meas tran qsae integ i(vsae) from=13n to=14n
meas tran qwen integ i(vwen) from=15n to=16n
meas tran qboost integ i(vboost) from=17n to=18n
meas tran qwl integ i(vwl3) from=19n to=20n
meas tran qdw integ i(vdw) from=21n to=22n
meas tran qqle integ i(vqle) from=23n to=24n
let cbl_ff = qbl / swing * 1e15
let cblb_ff = qblb / swing * 1e15
let cpre_ff = qpre / swing * 1e15
let csai_ff = qsai / swing * 1e15
let csae_ff = -qsae / swing * 1e15
let cwen_ff = -qwen / swing * 1e15
let cboost_ff = -qboost / swing * 1e15
let cwl_ff = -qwl / swing * 1e15
let cdw_ff = qdw / swing * 1e15
let cqle_ff = -qqle / swing * 1e15
echo "cbl_ff = $&cbl_ff"
echo "cblb_ff = $&cblb_ff"
echo "cpre_ff = $&cpre_ff"
echo "csai_ff = $&csai_ff"
echo "csae_ff = $&csae_ff"
echo "cwen_ff = $&cwen_ff"
echo "cboost_ff = $&cboost_ff"
echo "cwl_ff = $&cwl_ff"
echo "cdw_ff = $&cdw_ff"
echo "cqle_ff = $&cqle_ff"
.endc
.end

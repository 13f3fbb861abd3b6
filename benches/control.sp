control with row decoder: read, write and an iso cycle at address 5

.param tedge=0.1n
vdd  vdd  0 {vdd}
vddp vddp 0 {vdd}

* clock edges at 10, 30, 50 and 70 ns; inputs change on the falling edges
vclk clk_s 0 pulse(0 {vdd} 10n {tedge} {tedge} 9.9n 20n)
vcs  cs_s  0 {vdd}
vwe  we_s  0 pwl(0 0 20n 0 20.1n {vdd} 40n {vdd} 40.1n 0)
via0 a0_s  0 {vdd}
via1 a1_s  0 0
via2 a2_s  0 {vdd}
via3 a3_s  0 0
viso iso_s 0 pwl(0 {vdd} 4n {vdd} 4.1n 0 45n 0 45.1n {vdd} 60n {vdd} 60.1n 0)
rclk clk_s clk 1k
rcs cs_s cs 1k
rwe we_s we 1k
ra0 a0_s a0 1k
ra1 a1_s a1 1k
ra2 a2_s a2 1k
ra3 a3_s a3 1k
riso iso_s iso 1k
* write data 0 on bit 0, alternating on the others
vd0 d0_s 0 0
rd0 d0_s d0 1k
vd1 d1_s 0 {vdd}
rd1 d1_s d1 1k
vd2 d2_s 0 0
rd2 d2_s d2 1k
vd3 d3_s 0 {vdd}
rd3 d3_s d3 1k
vd4 d4_s 0 0
rd4 d4_s d4 1k
vd5 d5_s 0 {vdd}
rd5 d5_s d5 1k
vd6 d6_s 0 0
rd6 d6_s d6 1k
vd7 d7_s 0 {vdd}
rd7 d7_s d7 1k
vd8 d8_s 0 0
rd8 d8_s d8 1k
vd9 d9_s 0 {vdd}
rd9 d9_s d9 1k
vd10 d10_s 0 0
rd10 d10_s d10 1k
vd11 d11_s 0 {vdd}
rd11 d11_s d11 1k
vd12 d12_s 0 0
rd12 d12_s d12 1k
vd13 d13_s 0 {vdd}
rd13 d13_s d13 1k
vd14 d14_s 0 0
rd14 d14_s d14 1k
vd15 d15_s 0 {vdd}
rd15 d15_s d15 1k

xctl clk cs we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 iso rwl ar0 ar1 ar2 ar3 dw0 dw1 dw2 dw3 dw4 dw5 dw6 dw7 dw8 dw9 dw10 dw11 dw12 dw13 dw14 dw15 wlen pre_n wen boost sae sai qle vddp vdd 0 control
xdec ar0 ar1 ar2 ar3 wlen iso wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl vddp vdd 0 row_decoder

* row 5: bit 0 on the bench bitlines, the rest with bitlines at vdd
xc0 bl blb wl5 vdd 0 bitcell
xc1 vdd vdd wl5 vdd 0 bitcell
xc2 vdd vdd wl5 vdd 0 bitcell
xc3 vdd vdd wl5 vdd 0 bitcell
xc4 vdd vdd wl5 vdd 0 bitcell
xc5 vdd vdd wl5 vdd 0 bitcell
xc6 vdd vdd wl5 vdd 0 bitcell
xc7 vdd vdd wl5 vdd 0 bitcell
xc8 vdd vdd wl5 vdd 0 bitcell
xc9 vdd vdd wl5 vdd 0 bitcell
xc10 vdd vdd wl5 vdd 0 bitcell
xc11 vdd vdd wl5 vdd 0 bitcell
xc12 vdd vdd wl5 vdd 0 bitcell
xc13 vdd vdd wl5 vdd 0 bitcell
xc14 vdd vdd wl5 vdd 0 bitcell
xc15 vdd vdd wl5 vdd 0 bitcell
.ic v(xc0.q)={vdd} v(xc0.qb)=0

* estimated load of the other rows, 16 cells of gate and wire (22.5 fF from a charge run on 16 cells)
cw0 wl0 0 22.5f
cw1 wl1 0 22.5f
cw2 wl2 0 22.5f
cw3 wl3 0 22.5f
cw4 wl4 0 22.5f
cw6 wl6 0 22.5f
cw7 wl7 0 22.5f
cw8 wl8 0 22.5f
cw9 wl9 0 22.5f
cw10 wl10 0 22.5f
cw11 wl11 0 22.5f
cw12 wl12 0 22.5f
cw13 wl13 0 22.5f
cw14 wl14 0 22.5f
cw15 wl15 0 22.5f

* column of bit 0: unselected cells, estimated periphery, stand-ins for precharge and write driver
xb1 bl blb 0 vdd 0 bitcell
xb2 bl blb 0 vdd 0 bitcell
xb3 bl blb 0 vdd 0 bitcell
xb4 bl blb 0 vdd 0 bitcell
xb5 bl blb 0 vdd 0 bitcell
xb6 bl blb 0 vdd 0 bitcell
xb7 bl blb 0 vdd 0 bitcell
xb8 bl blb 0 vdd 0 bitcell
xb9 bl blb 0 vdd 0 bitcell
xb10 bl blb 0 vdd 0 bitcell
xb11 bl blb 0 vdd 0 bitcell
xb12 bl blb 0 vdd 0 bitcell
xb13 bl blb 0 vdd 0 bitcell
xb14 bl blb 0 vdd 0 bitcell
xb15 bl blb 0 vdd 0 bitcell
* estimated wire and periphery load, as on the replica bitline
cbl  bl  0 22f
cblb blb 0 22f
xpbl  bl  pre_n vddp vddp sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xpblb blb pre_n vddp vddp sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xpeq  bl  pre_n blb  vddp sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xidwn dw0b dw0 0 0 sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xidwp dw0b dw0 vddp vddp sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
xwbl1  bl  dw0b nbl  0 sg13_lv_nmos w=1.5u l=0.13u ad=0.435p as=0.435p pd=3.58u ps=3.58u
xwblb1 blb dw0  nblb 0 sg13_lv_nmos w=1.5u l=0.13u ad=0.435p as=0.435p pd=3.58u ps=3.58u
xwbl2  nbl  wen 0 0 sg13_lv_nmos w=1.5u l=0.13u ad=0.435p as=0.435p pd=3.58u ps=3.58u
xwblb2 nblb wen 0 0 sg13_lv_nmos w=1.5u l=0.13u ad=0.435p as=0.435p pd=3.58u ps=3.58u

* estimated gate and wire load of 16 columns on each control line
cl_pre_n pre_n 0 60f
cl_wen wen 0 60f
cl_boost boost 0 60f
cl_sae sae 0 60f
cl_sai sai 0 60f
cl_qle qle 0 30f
cl_dw0 dw0 0 3f
cl_dw1 dw1 0 3f
cl_dw2 dw2 0 3f
cl_dw3 dw3 0 3f
cl_dw4 dw4 0 3f
cl_dw5 dw5 0 3f
cl_dw6 dw6 0 3f
cl_dw7 dw7 0 3f
cl_dw8 dw8 0 3f
cl_dw9 dw9 0 3f
cl_dw10 dw10 0 3f
cl_dw11 dw11 0 3f
cl_dw12 dw12 0 3f
cl_dw13 dw13 0 3f
cl_dw14 dw14 0 3f
cl_dw15 dw15 0 3f

.control
set num_threads=1
tran 20p 90n 0 200p
meas tran vsup find v(vdd) at=1n
let vh = 0.5*vsup
let dbl = v(bl) - v(blb)

* cycle at 10 ns
let tclk1 = -1
meas tran tclk1 when v(clk)=$&vh rise=1 td=9n
let tpre_r1 = -1
meas tran tpre_r1 when v(pre_n)=$&vh rise=1 td=9n
let tpre_f1 = -1
meas tran tpre_f1 when v(pre_n)=$&vh fall=1 td=9n
let twl_r1 = -1
meas tran twl_r1 when v(wl5)=$&vh rise=1 td=9n
let twl_f1 = -1
meas tran twl_f1 when v(wl5)=$&vh fall=1 td=9n
let trwl_r1 = -1
meas tran trwl_r1 when v(rwl)=$&vh rise=1 td=9n
let tsae_r1 = -1
meas tran tsae_r1 when v(sae)=$&vh rise=1 td=9n
let tqle_r1 = -1
meas tran tqle_r1 when v(qle)=$&vh rise=1 td=9n
let twlen_f1 = -1
meas tran twlen_f1 when v(wlen)=$&vh fall=1 td=9n
let tsae_f1 = -1
meas tran tsae_f1 when v(sae)=$&vh fall=1 td=9n
let split1 = -9
meas tran split1 find dbl when v(sae)=$&vh rise=1 td=9n

* cycle at 30 ns
let tclk2 = -1
meas tran tclk2 when v(clk)=$&vh rise=1 td=29n
let tpre_r2 = -1
meas tran tpre_r2 when v(pre_n)=$&vh rise=1 td=29n
let tpre_f2 = -1
meas tran tpre_f2 when v(pre_n)=$&vh fall=1 td=29n
let twl_r2 = -1
meas tran twl_r2 when v(wl5)=$&vh rise=1 td=29n
let twl_f2 = -1
meas tran twl_f2 when v(wl5)=$&vh fall=1 td=29n
let trwl_r2 = -1
meas tran trwl_r2 when v(rwl)=$&vh rise=1 td=29n
let twlen_f2 = -1
meas tran twlen_f2 when v(wlen)=$&vh fall=1 td=29n
let tboost_r2 = -1
meas tran tboost_r2 when v(boost)=$&vh rise=1 td=29n
let tboost_f2 = -1
meas tran tboost_f2 when v(boost)=$&vh fall=1 td=29n
let twen_f2 = -1
meas tran twen_f2 when v(wen)=$&vh fall=1 td=29n
let blboost = -1
meas tran blboost find v(bl) when v(boost)=$&vh rise=1 td=29n
meas tran saew max v(sae) from=29n to=49n
meas tran qlew max v(qle) from=29n to=49n
meas tran qwr find v(xc0.q) at=44n

* cycle at 70 ns
let tclk4 = -1
meas tran tclk4 when v(clk)=$&vh rise=1 td=69n
let tpre_r4 = -1
meas tran tpre_r4 when v(pre_n)=$&vh rise=1 td=69n
let tpre_f4 = -1
meas tran tpre_f4 when v(pre_n)=$&vh fall=1 td=69n
let twl_r4 = -1
meas tran twl_r4 when v(wl5)=$&vh rise=1 td=69n
let twl_f4 = -1
meas tran twl_f4 when v(wl5)=$&vh fall=1 td=69n
let trwl_r4 = -1
meas tran trwl_r4 when v(rwl)=$&vh rise=1 td=69n
let tsae_r4 = -1
meas tran tsae_r4 when v(sae)=$&vh rise=1 td=69n
let tqle_r4 = -1
meas tran tqle_r4 when v(qle)=$&vh rise=1 td=69n
let twlen_f4 = -1
meas tran twlen_f4 when v(wlen)=$&vh fall=1 td=69n
let tsae_f4 = -1
meas tran tsae_f4 when v(sae)=$&vh fall=1 td=69n
let split4 = -9
meas tran split4 find dbl when v(sae)=$&vh rise=1 td=69n

* iso cycle at 50 ns
let isomax = 0
foreach w 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran mx max v(wl$w) from=49n to=62n
  if mx > isomax
    let isomax = mx
  end
end
meas tran saeiso max v(sae) from=49n to=62n
meas tran rwliso max v(rwl) from=49n to=62n
let iso_ok = 0
if isomax < 0.1 & saeiso < 0.1 & rwliso < 0.1
  let iso_ok = 1
end

* registers: data and address after the write edge, all cleared while iso is high
let reg_ok = 1
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran dwv find v(dw$i) at=35n
  meas tran dwi find v(dw$i) at=55n
  let want = vsup*($i - 2*floor($i/2))
  if abs(dwv - want) > 0.1 | dwi > 0.1
    let reg_ok = 0
  end
end
foreach i 0 1 2 3
  meas tran arv find v(ar$i) at=35n
  meas tran ari find v(ar$i) at=55n
  let want = vsup*(1 - $i + 2*floor($i/2))
  if abs(arv - want) > 0.1 | ari > 0.1
    let reg_ok = 0
  end
end

* contract order
let seq_ok = 1
if tclk1 < 0 | tpre_r1 < tclk1 | twl_r1 < tpre_r1 | twl_f1 < twl_r1 | tpre_f1 < twl_f1 | tpre_f1 > 29e-9 | trwl_r1 < tpre_r1
  let seq_ok = 0
end
if tsae_r1 < trwl_r1 | tqle_r1 < tsae_r1 | twlen_f1 < tsae_r1 - 100e-12 | tsae_f1 < tqle_r1 | tsae_f1 > 29e-9
  let seq_ok = 0
end
if tclk2 < 0 | tpre_r2 < tclk2 | twl_r2 < tpre_r2 | twl_f2 < twl_r2 | tpre_f2 < twl_f2 | tpre_f2 > 49e-9 | trwl_r2 < tpre_r2
  let seq_ok = 0
end
if tboost_r2 < trwl_r2 | tboost_f2 < twlen_f2 | tboost_f2 < twl_f2 | twen_f2 < twl_f2 | tpre_f2 < tboost_f2 | tpre_f2 < twen_f2 | saew > 0.1 | qlew > 0.1
  let seq_ok = 0
end
if tclk4 < 0 | tpre_r4 < tclk4 | twl_r4 < tpre_r4 | twl_f4 < twl_r4 | tpre_f4 < twl_f4 | tpre_f4 > 89e-9 | trwl_r4 < tpre_r4
  let seq_ok = 0
end
if tsae_r4 < trwl_r4 | tqle_r4 < tsae_r4 | twlen_f4 < tsae_r4 - 100e-12 | tsae_f4 < tqle_r4 | tsae_f4 > 89e-9
  let seq_ok = 0
end

let t_sae_ns = (tsae_r1 - tclk1)*1e9
let split_mv = split1*1e3
let split_back_mv = split4*1e3
let t_wl_high_ns = (twl_f2 - twl_r2)*1e9
let t_boost_ns = (tboost_r2 - tclk2)*1e9
let bl_at_boost_mv = blboost*1e3
let t_cycle_ns = (tpre_f1 - tclk1)*1e9
if (tpre_f2 - tclk2)*1e9 > t_cycle_ns
  let t_cycle_ns = (tpre_f2 - tclk2)*1e9
end
if (tpre_f4 - tclk4)*1e9 > t_cycle_ns
  let t_cycle_ns = (tpre_f4 - tclk4)*1e9
end
let write_ok = 0
if qwr < vh
  let write_ok = 1
end
if tsae_r1 < 0 | tclk1 < 0 | split1 = -9
  let t_sae_ns = -1
end
echo "t_sae_ns = $&t_sae_ns"
echo "t_wl_high_ns = $&t_wl_high_ns"
echo "t_boost_ns = $&t_boost_ns"
echo "t_cycle_ns = $&t_cycle_ns"
echo "seq_ok = $&seq_ok"
echo "iso_ok = $&iso_ok"
echo "split_mv = $&split_mv"
echo "split_back_mv = $&split_back_mv"
echo "bl_at_boost_mv = $&bl_at_boost_mv"
echo "write_ok = $&write_ok"
echo "reg_ok = $&reg_ok"
.endc
.end

control with row decoder: read, write and an iso cycle at address 5, on one column with its output latch

.include cells/column.sp
.include sg13g2_stdcell.spice

.param tedge=0.1n
vdd  vdd  0 {vdd}
* control and decoder each on a source of their own, so their energy can be told apart
vddpc vddpc 0 {vdd}
vddpd vddpd 0 {vdd}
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

xctl clk cs we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 iso rwl ar0 ar1 ar2 ar3 dw0 dw1 dw2 dw3 dw4 dw5 dw6 dw7 dw8 dw9 dw10 dw11 dw12 dw13 dw14 dw15 wlen pre_n wen boost sae sai qle vddpc vdd 0 control
xdec ar0 ar1 ar2 ar3 wlen iso wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl vddpd vdd 0 row_decoder

* column of bit 0 and its output latch, with a kit inverter on Q
xcol bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n dw0 wen boost sae sai so sob vdd vdd vddp vssa 0 column
xlat so sob qle iso q vdd 0 output_latch
xlq ql q vdd 0 sg13g2_inv_1
.ic v(xcol.xcell5.q)={vdd} v(xcol.xcell5.qb)=0 v(xlat.qn)={vdd} v(xlat.qp)=0

* the other 15 columns, the loads of the column bench: 2.94 fF a column on each wordline (extracted
* column's wordline 3 at tt, column_loads bench), so 44 fF a wordline
cw0 wl0 0 44f
cw1 wl1 0 44f
cw2 wl2 0 44f
cw3 wl3 0 44f
cw4 wl4 0 44f
cw5 wl5 0 44f
cw6 wl6 0 44f
cw7 wl7 0 44f
cw8 wl8 0 44f
cw9 wl9 0 44f
cw10 wl10 0 44f
cw11 wl11 0 44f
cw12 wl12 0 44f
cw13 wl13 0 44f
cw14 wl14 0 44f
cw15 wl15 0 44f

* 15 more columns on each column line, fifteen times the extracted column's line charge at tt
* (column_loads bench: PRE_N 4.16 fF, WEN 8.90, BOOST 5.76, SAE 4.94, SAI 1.59, QLE 4.19 of an
* output latch, DW 8.64), plus the 14 fF wire of each line in the macro
cl_pre_n pre_n 0 81f
cl_wen wen 0 156f
cl_boost boost 0 106f
cl_sae sae 0 93f
cl_sai sai 0 39f
cl_qle qle 0 77f
cl_dw1 dw1 0 8.6f
cl_dw2 dw2 0 8.6f
cl_dw3 dw3 0 8.6f
cl_dw4 dw4 0 8.6f
cl_dw5 dw5 0 8.6f
cl_dw6 dw6 0 8.6f
cl_dw7 dw7 0 8.6f
cl_dw8 dw8 0 8.6f
cl_dw9 dw9 0 8.6f
cl_dw10 dw10 0 8.6f
cl_dw11 dw11 0 8.6f
cl_dw12 dw12 0 8.6f
cl_dw13 dw13 0 8.6f
cl_dw14 dw14 0 8.6f
cl_dw15 dw15 0 8.6f

.control
set num_threads=1
tran 10p 90n 0 100p
meas tran vsup find v(vdd) at=1n
let vh = 0.5*vsup
let dbl = v(bl) - v(blb)

* reads at 10 and 70 ns
foreach c 1 4
  if $c = 1
    let t0 = 9e-9
  else
    let t0 = 69e-9
  end
  let tclk$c = -1
  meas tran tclk$c when v(clk)=$&vh rise=1 td=$&t0
  let tpre_r$c = -1
  meas tran tpre_r$c when v(pre_n)=$&vh rise=1 td=$&t0
  let tpre_f$c = -1
  meas tran tpre_f$c when v(pre_n)=$&vh fall=1 td=$&t0
  let twl_r$c = -1
  meas tran twl_r$c when v(wl5)=$&vh rise=1 td=$&t0
  let twl_f$c = -1
  meas tran twl_f$c when v(wl5)=$&vh fall=1 td=$&t0
  let trwl_r$c = -1
  meas tran trwl_r$c when v(rwl)=$&vh rise=1 td=$&t0
  let tsae_r$c = -1
  meas tran tsae_r$c when v(sae)=$&vh rise=1 td=$&t0
  let tsae_f$c = -1
  meas tran tsae_f$c when v(sae)=$&vh fall=1 td=$&t0
  let tsai_r$c = -1
  meas tran tsai_r$c when v(sai)=$&vh rise=1 td=$&t0
  let tqle_r$c = -1
  meas tran tqle_r$c when v(qle)=$&vh rise=1 td=$&t0
  let tqle_f$c = -1
  meas tran tqle_f$c when v(qle)=$&vh fall=1 td=$&t0
  let tso$c = -1
  meas tran tso$c when v(so)=$&vh cross=1 td=$&t0
  let tsob$c = -1
  meas tran tsob$c when v(sob)=$&vh cross=1 td=$&t0
  let split$c = -9
  meas tran split$c find dbl when v(sae)=$&vh rise=1 td=$&t0
  let t1 = t0 + 9e-9
  let swing$c = -9
  let bltop = -1
  let blbtop = -1
  let bllow = -1
  let blblow = -1
  meas tran bltop find v(bl) at=tclk$c
  meas tran blbtop find v(blb) at=tclk$c
  meas tran bllow min v(bl) from=$&t0 to=$&t1
  meas tran blblow min v(blb) from=$&t0 to=$&t1
  if tclk$c > 0 & bllow > -1 & blblow > -1
    let swing$c = bltop - bllow
    if blbtop - blblow > swing$c
      let swing$c = blbtop - blblow
    end
  end
end

* how far the replica line falls past its level at the trip, which ends the read, once RWL has
* fallen; the sense gate fires first, so the trip depends on this overshoot
let ttrip = -1
let rbl_trip = -1
let rbl_low = -1
meas tran ttrip when v(xctl.trip)=$&vh rise=1 from=9n to=18n
if ttrip > 0
  meas tran rbl_trip find v(xctl.rbl) at=ttrip
  meas tran rbl_low min v(xctl.rbl) from=9n to=18n
end

* write at 30 ns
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
let tboost_r2 = -1
meas tran tboost_r2 when v(boost)=$&vh rise=1 td=29n
let tboost_f2 = -1
meas tran tboost_f2 when v(boost)=$&vh fall=1 td=29n
let twen_f2 = -1
meas tran twen_f2 when v(wen)=$&vh fall=1 td=29n
let blboost = -1
meas tran blboost find v(bl) when v(boost)=$&vh rise=1 td=29n
meas tran vneg min v(bl) from=29n to=49n
meas tran saew max v(sae) from=29n to=49n
meas tran qlew max v(qle) from=29n to=49n
meas tran qwr find v(xcol.xcell5.q) at=44n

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

* read data: the stored 1, then the 0 written at 30 ns
meas tran q1 find v(q) at=29n
meas tran q4 find v(q) at=89n
let q_ok = 0
if q1 > 0.8*vsup & q4 < 0.2*vsup
  let q_ok = 1
end

* order of the edges: precharge off before the wordline, SAE after the replica, SAI after SAE, the
* wordline ended after SAE, QLE inside SAE, precharge back after the wordline, all within the cycle
let seq_ok = 1
foreach c 1 4
  let tend = tclk$c + 19e-9
  if tclk$c < 0 | tpre_r$c < tclk$c | twl_r$c < tpre_r$c | twl_f$c < twl_r$c | tpre_f$c < twl_f$c | tpre_f$c > tend | trwl_r$c < tpre_r$c
    let seq_ok = 0
  end
  if tsae_r$c < trwl_r$c | tsai_r$c < tsae_r$c | twl_f$c < tsae_r$c | tqle_r$c < tsae_r$c | tqle_f$c < tqle_r$c | tsae_f$c < tqle_f$c | tsae_f$c > tend
    let seq_ok = 0
  end
end
if tclk2 < 0 | tpre_r2 < tclk2 | twl_r2 < tpre_r2 | twl_f2 < twl_r2 | tpre_f2 < twl_f2 | tpre_f2 > 49e-9 | trwl_r2 < tpre_r2
  let seq_ok = 0
end
if tboost_r2 < twl_r2 | tboost_f2 < twl_f2 | twen_f2 < twl_f2 | tpre_f2 < tboost_f2 | tpre_f2 < twen_f2 | saew > 0.1 | qlew > 0.1
  let seq_ok = 0
end

* energy of the control block and of the decoder in each cycle
meas tran qc1 integ i(vddpc) from=10n to=30n
meas tran qc2 integ i(vddpc) from=30n to=50n
meas tran qd1 integ i(vddpd) from=10n to=30n
meas tran qd2 integ i(vddpd) from=30n to=50n

let t_sae_ns = (tsae_r1 - tclk1)*1e9
let split_mv = split1*1e3
let split_back_mv = split4*1e3
let bl_swing_mv = swing1*1e3
let bl_swing_back_mv = swing4*1e3
let t_wl_after_sae_ps = (twl_f1 - tsae_r1)*1e12
let t_sai_after_sae_ps = (tsai_r1 - tsae_r1)*1e12
let t_qle_ns = (tqle_f1 - tqle_r1)*1e9
let t_so_after_qle_ps = (tso1 - tqle_r1)*1e12
let t_wl_high_ns = (twl_f2 - twl_r2)*1e9
let t_wl_boost_ns = (tboost_r2 - twl_r2)*1e9
let bl_at_boost_mv = blboost*1e3
let vneg_mv = vneg*1e3
let t_cycle_ns = (tpre_f1 - tclk1)*1e9
if (tpre_f2 - tclk2)*1e9 > t_cycle_ns
  let t_cycle_ns = (tpre_f2 - tclk2)*1e9
end
if (tpre_f4 - tclk4)*1e9 > t_cycle_ns
  let t_cycle_ns = (tpre_f4 - tclk4)*1e9
end
let read_pj_control = -qc1*vsup*1e12
let write_pj_control = -qc2*vsup*1e12
let read_pj_decoder = -qd1*vsup*1e12
let write_pj_decoder = -qd2*vsup*1e12
let write_ok = 0
if qwr < vh
  let write_ok = 1
end
if tsae_r1 > 0 & tclk1 > 0 & split1 > -9
  echo "t_sae_ns = $&t_sae_ns"
  echo "split_mv = $&split_mv"
end
if tsae_r4 > 0 & split4 > -9
  echo "split_back_mv = $&split_back_mv"
end
if swing1 > -9 & swing4 > -9
  echo "bl_swing_mv = $&bl_swing_mv"
  echo "bl_swing_back_mv = $&bl_swing_back_mv"
end
if ttrip > 0 & rbl_low > -1
  let rbl_past_trip_mv = (rbl_trip - rbl_low)*1e3
  echo "rbl_past_trip_mv = $&rbl_past_trip_mv"
end
echo "t_wl_after_sae_ps = $&t_wl_after_sae_ps"
echo "t_sai_after_sae_ps = $&t_sai_after_sae_ps"
echo "t_qle_ns = $&t_qle_ns"
echo "t_so_after_qle_ps = $&t_so_after_qle_ps"
echo "t_wl_high_ns = $&t_wl_high_ns"
echo "t_wl_boost_ns = $&t_wl_boost_ns"
echo "bl_at_boost_mv = $&bl_at_boost_mv"
echo "vneg_mv = $&vneg_mv"
echo "t_cycle_ns = $&t_cycle_ns"
echo "seq_ok = $&seq_ok"
echo "iso_ok = $&iso_ok"
echo "write_ok = $&write_ok"
echo "reg_ok = $&reg_ok"
echo "q_ok = $&q_ok"
echo "read_pj_control = $&read_pj_control"
echo "write_pj_control = $&write_pj_control"
echo "read_pj_decoder = $&read_pj_decoder"
echo "write_pj_decoder = $&write_pj_decoder"
rusage traniter trancuttime tranpoints trantime
.endc
.end

* column: write and read back both values on row 3 with the macro's control, decoder and output latch

.include cells/column.sp
.include cells/control.sp
.include cells/row_decoder.sp
.include cells/output_latch.sp
.include cells/power_header.sp
.include sg13g2_stdcell.spice

* supplies, VDDP behind the header as in the macro
vdd   vdd   0 {vdd}
vload vload 0 {vdd}
vsleep sleep_s 0 0
rsleep sleep_s sleep 1k
xheader sleep 0 vdd vddp fen 0 power_header

* clock edges every 10 ns from 10 ns, inputs change halfway between them
* ISO holds the control block in reset for the first 15 ns while VDDP comes up, so the first
* cycle is at 20 ns: write 1, read, write 0, read, all on row 3.
vclk clk_s 0 pulse(0 {vdd} 9.95n 0.1n 0.1n 4.9n 10n)
viso iso_s 0 pwl(0 {vdd} 14.95n {vdd} 15.05n 0)
vcs  cs_s  0 pwl(0 0 14.95n 0 15.05n {vdd})
vwe  we_s  0 pwl(0 0 14.95n 0 15.05n {vdd} 24.95n {vdd} 25.05n 0 34.95n 0 35.05n {vdd} 44.95n {vdd} 45.05n 0)
vd0  d0_s  0 pwl(0 0 14.95n 0 15.05n {vdd} 34.95n {vdd} 35.05n 0)
vrow row_s 0 {vdd}
vlow low_s 0 0
rclk clk_s clk 1k
riso iso_s iso 1k
rcs  cs_s  cs  1k
rwe  we_s  we  1k
rd0  d0_s  d0  1k
ra0  row_s a0  1k
ra1  row_s a1  1k
ra2  low_s a2  1k
ra3  low_s a3  1k
rd1 low_s d1 1k
rd2 low_s d2 1k
rd3 low_s d3 1k
rd4 low_s d4 1k
rd5 low_s d5 1k
rd6 low_s d6 1k
rd7 low_s d7 1k
rd8 low_s d8 1k
rd9 low_s d9 1k
rd10 low_s d10 1k
rd11 low_s d11 1k
rd12 low_s d12 1k
rd13 low_s d13 1k
rd14 low_s d14 1k
rd15 low_s d15 1k

xctl clk cs we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 iso rwl ar0 ar1 ar2 ar3
+ dw0 dw1 dw2 dw3 dw4 dw5 dw6 dw7 dw8 dw9 dw10 dw11 dw12 dw13 dw14 dw15 wlen pre_n wen boost sae sai qle vddp vdd 0 control
xdec ar0 ar1 ar2 ar3 wlen iso wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl vddp vdd 0 row_decoder

* column of bit 0 and its output latch, a kit inverter on Q
xcol bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n dw0 wen boost sae sai so sob fen vdd vddp vssa 0 column
xlat so sob qle iso q vdd 0 output_latch
xlq ql q vload 0 sg13g2_inv_1

* the other fifteen columns and latches, fifteen times the line charge of one extracted column and
* one output latch at tt (column_loads bench, extracted column, schematic latch); the five corners
* give within 8 % of these
cpre_n_others pre_n 0 62f
cwen_others wen 0 133f
cboost_others boost 0 86f
csae_others sae 0 74f
csai_others sai 0 24f
cqle_others qle 0 63f

* estimated wire of the column control lines, as in the macro
cpre_n_wire pre_n 0 14f
cwen_wire wen 0 14f
cboost_wire boost 0 14f
csae_wire sae 0 14f
csai_wire sai 0 14f
cqle_wire qle 0 14f

* fifteen more cells on each wordline: 2.94 fF a column, the charge that the extracted column's
* wordline 3 takes in a step to VDD at tt (column_loads bench), its two access gates and its
* 4.1 um of Metal3 (2.91 to 2.97 fF over the corners)
cwl0_others wl0 0 44f
cwl1_others wl1 0 44f
cwl2_others wl2 0 44f
cwl3_others wl3 0 44f
cwl4_others wl4 0 44f
cwl5_others wl5 0 44f
cwl6_others wl6 0 44f
cwl7_others wl7 0 44f
cwl8_others wl8 0 44f
cwl9_others wl9 0 44f
cwl10_others wl10 0 44f
cwl11_others wl11 0 44f
cwl12_others wl12 0 44f
cwl13_others wl13 0 44f
cwl14_others wl14 0 44f
cwl15_others wl15 0 44f

* the data lines of the other columns, 8.6 fF each (column_loads bench, extracted)
cdw1 dw1 0 8.6f
cdw2 dw2 0 8.6f
cdw3 dw3 0 8.6f
cdw4 dw4 0 8.6f
cdw5 dw5 0 8.6f
cdw6 dw6 0 8.6f
cdw7 dw7 0 8.6f
cdw8 dw8 0 8.6f
cdw9 dw9 0 8.6f
cdw10 dw10 0 8.6f
cdw11 dw11 0 8.6f
cdw12 dw12 0 8.6f
cdw13 dw13 0 8.6f
cdw14 dw14 0 8.6f
cdw15 dw15 0 8.6f

* row 3 and the rest of the column start at 0, Q at 0
.ic v(xcol.xcell0.q)=0 v(xcol.xcell0.qb)={vdd}
.ic v(xcol.xcell1.q)=0 v(xcol.xcell1.qb)={vdd}
.ic v(xcol.xcell2.q)=0 v(xcol.xcell2.qb)={vdd}
.ic v(xcol.xcell3.q)=0 v(xcol.xcell3.qb)={vdd}
.ic v(xcol.xcell4.q)=0 v(xcol.xcell4.qb)={vdd}
.ic v(xcol.xcell5.q)=0 v(xcol.xcell5.qb)={vdd}
.ic v(xcol.xcell6.q)=0 v(xcol.xcell6.qb)={vdd}
.ic v(xcol.xcell7.q)=0 v(xcol.xcell7.qb)={vdd}
.ic v(xcol.xcell8.q)=0 v(xcol.xcell8.qb)={vdd}
.ic v(xcol.xcell9.q)=0 v(xcol.xcell9.qb)={vdd}
.ic v(xcol.xcell10.q)=0 v(xcol.xcell10.qb)={vdd}
.ic v(xcol.xcell11.q)=0 v(xcol.xcell11.qb)={vdd}
.ic v(xcol.xcell12.q)=0 v(xcol.xcell12.qb)={vdd}
.ic v(xcol.xcell13.q)=0 v(xcol.xcell13.qb)={vdd}
.ic v(xcol.xcell14.q)=0 v(xcol.xcell14.qb)={vdd}
.ic v(xcol.xcell15.q)=0 v(xcol.xcell15.qb)={vdd}
.ic v(xcol.xsa.sn)={vdd} v(xcol.xsa.snb)={vdd}
.ic v(xlat.qn)={vdd} v(xlat.qp)=0

.control
set num_threads=1
save v(vdd) v(vddp) v(clk) v(q) v(sae) v(qle) v(bl) v(blb) v(xcol.xcell3.q) v(xlat.qn) v(vssa)
tran 500p 60n 0 500p uic

let vsup = v(vdd)[0]
let half = 0.5*vsup
let dbl = v(bl) - v(blb)
let bits_ok = 0
let have_all = 1

* writes, checked on the cell just before the next cycle
let qw1 = -1e9
let qw2 = -1e9
meas tran qw1 find v(xcol.xcell3.q) at=29.5n
meas tran qw2 find v(xcol.xcell3.q) at=49.5n
if qw1 > -1e8 & qw2 > -1e8
  if qw1 > half
    let bits_ok = bits_ok + 1
  end
  if qw2 < half
    let bits_ok = bits_ok + 1
  end
else
  let have_all = 0
end

* boosted low level of the written bitline, the shallower of the two writes
meas tran vneg1 min v(blb) from=20n to=30n
meas tran vneg2 min v(bl) from=40n to=50n
let vneg_mv = 1000*vneg1
if vneg2 > vneg1
  let vneg_mv = 1000*vneg2
end

* reads, judged on Q just before the next cycle
let qr1 = -1e9
let qr2 = -1e9
meas tran qr1 find v(q) at=39.5n
meas tran qr2 find v(q) at=59.5n
if qr1 > -1e8 & qr2 > -1e8
  if qr1 > 0.8*vsup
    let bits_ok = bits_ok + 1
  end
  if qr2 < 0.2*vsup
    let bits_ok = bits_ok + 1
  end
else
  let have_all = 0
end

* VSSA at the column's pin while a cell reads, the footer's drop
let vssa1 = -1
let vssa2 = -1
meas tran vssa1 max v(vssa) from=30n to=40n
meas tran vssa2 max v(vssa) from=50n to=60n
let vssa_read_mv = 1000*vssa1
if vssa2 > vssa1
  let vssa_read_mv = 1000*vssa2
end
if vssa1 < 0 | vssa2 < 0
  let have_all = 0
end

* split at SAE, clock to Q, and the time that QLE stays open after the output latch flips
let split = 10
let tacc = 0
let margin = 10
let sign = 1
foreach tc 30e-9 50e-9
  let t0 = $tc - 0.5e-9
  let t1 = $tc + 9.5e-9
  let tclk = -1
  let tsae = -1
  let tqle = -1
  let tq = -1
  let tflip = -1
  meas tran tclk when v(clk)=half rise=1 from=$&t0 to=$&t1
  meas tran tsae when v(sae)=half rise=1 from=$&t0 to=$&t1
  meas tran tqle when v(qle)=half fall=1 from=$&t0 to=$&t1
  meas tran tq when v(q)=half cross=1 from=$&t0 to=$&t1
  meas tran tflip when v(xlat.qn)=half cross=1 from=$&t0 to=$&t1
  if tclk > 0 & tsae > 0
    meas tran sp find dbl at=tsae
    if sign*sp < split
      let split = sign*sp
    end
  else
    let have_all = 0
  end
  if tclk > 0 & tq > 0 & tq - tclk > tacc
    let tacc = tq - tclk
  end
  if tqle > 0 & tflip > 0 & tqle - tflip < margin
    let margin = tqle - tflip
  end
  let sign = -1
end

if have_all > 0
  let split_mv = split*1000
  echo "split_mv = $&split_mv"
  if tacc > 0
    let tacc_ns = tacc*1e9
    echo "tacc_ns = $&tacc_ns"
  end
  if margin < 1
    let t_qle_margin_ps = margin*1e12
    echo "t_qle_margin_ps = $&t_qle_margin_ps"
  end
  echo "vneg_mv = $&vneg_mv"
  echo "vssa_read_mv = $&vssa_read_mv"
  echo "bits_ok = $&bits_ok"
end
* time points, iterations and analysis seconds, for doc/notes/cpu_time.md
rusage traniter tranpoints trantime
.endc
.end

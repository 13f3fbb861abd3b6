* column: write and read back both values on row 3

* the timing is fixed at typical values; the macro's own control takes it over later

.include cells/column.sp
.include sg13g2_stdcell.spice

* cycle starts, write then read, twice
.param ts1=0.5n ts2=3.5n ts3=6.5n ts4=9.5n tedge=0.1n
* write cycle
.param twen=0.1n twl=0.2n twlw=1.5n tboost=0.45n tend=0.15n tpre=0.3n
* read cycle, sense enable at a fixed time after the wordline
.param tsae=0.1n trwl=0.1n trpre={twl+tsae+0.5n}
.csparam ts1={ts1} ts2={ts2} ts3={ts3} ts4={ts4} twl={twl} twlw={twlw} tsae={tsae} vsup={vdd}

xcol bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n dw wen boost sae sai so sob vdd vddp 0 column

* supplies
vdd  vdd  0 {vdd}
vddp vddp 0 {vdd}

* output loads
xlso  so_l  so  vddp 0 sg13g2_inv_1
xlsob sob_l sob vddp 0 sg13g2_inv_1

* control
vpre pre_n_s 0 pwl(0 0 {ts1} 0 {ts1+tedge} {vdd} {ts1+twl+twlw+tpre} {vdd}
+ {ts1+twl+twlw+tpre+tedge} 0 {ts2} 0 {ts2+tedge} {vdd} {ts2+trpre} {vdd}
+ {ts2+trpre+tedge} 0 {ts3} 0 {ts3+tedge} {vdd} {ts3+twl+twlw+tpre} {vdd}
+ {ts3+twl+twlw+tpre+tedge} 0 {ts4} 0 {ts4+tedge} {vdd} {ts4+trpre} {vdd}
+ {ts4+trpre+tedge} 0)
vwen wen_s 0 pwl(0 0 {ts1+twen} 0 {ts1+twen+tedge} {vdd} {ts1+twl+twlw+tend} {vdd}
+ {ts1+twl+twlw+tend+tedge} 0 {ts3+twen} 0 {ts3+twen+tedge} {vdd} {ts3+twl+twlw+tend} {vdd}
+ {ts3+twl+twlw+tend+tedge} 0)
vboost boost_s 0 pwl(0 0 {ts1+twl+tboost} 0 {ts1+twl+tboost+tedge} {vdd} {ts1+twl+twlw+tend} {vdd}
+ {ts1+twl+twlw+tend+tedge} 0 {ts3+twl+tboost} 0 {ts3+twl+tboost+tedge} {vdd} {ts3+twl+twlw+tend} {vdd}
+ {ts3+twl+twlw+tend+tedge} 0)
vsai sai_s 0 pwl(0 0 {ts1} 0 {ts1+tedge} {vdd} {ts1+twl+twlw+tpre} {vdd}
+ {ts1+twl+twlw+tpre+tedge} 0 {ts2+twl+tsae} 0 {ts2+twl+tsae+tedge} {vdd} {ts2+trpre+tedge} {vdd}
+ {ts2+trpre+tedge+tedge} 0 {ts3} 0 {ts3+tedge} {vdd} {ts3+twl+twlw+tpre} {vdd}
+ {ts3+twl+twlw+tpre+tedge} 0 {ts4+twl+tsae} 0 {ts4+twl+tsae+tedge} {vdd} {ts4+trpre+tedge} {vdd}
+ {ts4+trpre+tedge+tedge} 0)
vsae sae_s 0 pwl(0 0 {ts2+twl+tsae} 0 {ts2+twl+tsae+tedge} {vdd} {ts2+trpre+tedge} {vdd}
+ {ts2+trpre+tedge+tedge} 0 {ts4+twl+tsae} 0 {ts4+twl+tsae+tedge} {vdd} {ts4+trpre+tedge} {vdd}
+ {ts4+trpre+tedge+tedge} 0)
vdw dw_s 0 pwl(0 {vdd} {ts3} {vdd} {ts3+tedge} 0)
rpre   pre_n_s pre_n 1k
rwen   wen_s   wen   1k
rboost boost_s boost 1k
rsai   sai_s   sai   1k
rsae   sae_s   sae   1k
rdw    dw_s    dw    1k

* the other fifteen columns on the shared lines, one lumped capacitor a line: fifteen times the
* load of one extracted column at tt (column_loads bench)
cpre_others   pre_n 0 62f
cwen_others   wen   0 83f
cboost_others boost 0 56f
csae_others   sae   0 65f
csai_others   sai   0 21f

* wordlines
vwl3 wl3_s 0 pwl(0 0 {ts1+twl} 0 {ts1+twl+tedge} {vdd} {ts1+twl+twlw} {vdd}
+ {ts1+twl+twlw+tedge} 0 {ts2+twl} 0 {ts2+twl+tedge} {vdd} {ts2+twl+tsae+trwl} {vdd}
+ {ts2+twl+tsae+trwl+tedge} 0 {ts3+twl} 0 {ts3+twl+tedge} {vdd} {ts3+twl+twlw} {vdd}
+ {ts3+twl+twlw+tedge} 0 {ts4+twl} 0 {ts4+twl+tedge} {vdd} {ts4+twl+tsae+trwl} {vdd}
+ {ts4+twl+tsae+trwl+tedge} 0)
rwl3 wl3_s wl3 200
vwloff wloff 0 0
rwl0 wloff wl0 200
rwl1 wloff wl1 200
rwl2 wloff wl2 200
rwl4 wloff wl4 200
rwl5 wloff wl5 200
rwl6 wloff wl6 200
rwl7 wloff wl7 200
rwl8 wloff wl8 200
rwl9 wloff wl9 200
rwl10 wloff wl10 200
rwl11 wloff wl11 200
rwl12 wloff wl12 200
rwl13 wloff wl13 200
rwl14 wloff wl14 200
rwl15 wloff wl15 200
cwl3_others wl3 0 44f

* row 3 starts at 0
.ic v(xcol.xcell3.q)=0 v(xcol.xcell3.qb)={vdd}
.ic v(xcol.xcell0.q)=0 v(xcol.xcell0.qb)={vdd}
.ic v(xcol.xcell1.q)=0 v(xcol.xcell1.qb)={vdd}
.ic v(xcol.xcell2.q)=0 v(xcol.xcell2.qb)={vdd}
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

.control
set num_threads=1
let tstop = ts4 + 3e-9
tran 2p $&tstop

let q3 = v(xcol.xcell3.q)
let qb3 = v(xcol.xcell3.qb)
let dbl = v(bl) - v(blb)
let dso = v(so) - v(sob)
let half = 0.5*vsup
let bits_ok = 0
let have_all = 1

* writes, checked on the cell after the wordline falls
let tchk1 = ts1 + twl + twlw + 0.6e-9
let tchk2 = ts3 + twl + twlw + 0.6e-9
let dq1 = -1e9
let dq2 = -1e9
meas tran dq1 find v(xcol.xcell3.q) at=$&tchk1
meas tran dq2 find v(xcol.xcell3.q) at=$&tchk2
if dq1 > -1e8
  if dq1 > half
    let bits_ok = bits_ok + 1
  end
else
  let have_all = 0
end
if dq2 > -1e8
  if dq2 < half
    let bits_ok = bits_ok + 1
  end
else
  let have_all = 0
end

* reads, split at the sense enable and the latched output 0.3 ns later
let tsa1 = -1
let tsa2 = -1
meas tran tsa1 when v(sae)=$&half rise=1
meas tran tsa2 when v(sae)=$&half rise=2
if tsa1 > 0 & tsa2 > 0
  let tso1 = tsa1 + 0.3e-9
  let tso2 = tsa2 + 0.3e-9
  let sp1 = -1e9
  let sp2 = -1e9
  let so1 = -1e9
  let so2 = -1e9
  meas tran sp1 find dbl at=$&tsa1
  meas tran sp2 find dbl at=$&tsa2
  meas tran so1 find dso at=$&tso1
  meas tran so2 find dso at=$&tso2
  if sp1 > -1e8
    let split_mv = sp1*1000
    echo "split_mv = $&split_mv"
  end
  if sp2 > -1e8
    let split_mv = -sp2*1000
    echo "split_mv = $&split_mv"
  end
  if so1 > -1e8 & so2 > -1e8
    if so1 > half
      let bits_ok = bits_ok + 1
    end
    if so2 < -half
      let bits_ok = bits_ok + 1
    end
  else
    let have_all = 0
  end
else
  let have_all = 0
end
if have_all > 0
  echo "bits_ok = $&bits_ok"
end
.endc
.end

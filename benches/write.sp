* write: column, flipping and non-flipping writes on row 3

.include cells/column.sp
.include sg13g2_stdcell.spice

.param tstart=0.5n tcyc=3n twen=0.1n twl=0.2n twlw=1.5n tboost=0.45n tend=0.15n tpre=0.3n tedge=0.1n
.csparam tstart={tstart} tcyc={tcyc} twl={twl} twlw={twlw} tboost={tboost} tend={tend} tedge={tedge} vsup={vdd}

xcol bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n dw wen boost sae sai so sob vdd vdd vddp vssa 0 column

* supplies
vdd  vdd  0 {vdd}
vddp vddp 0 {vdd}

* output loads
xlso  so_l  so  vddp 0 sg13g2_inv_1
xlsob sob_l sob vddp 0 sg13g2_inv_1

* control, same cycle twice
vpre   pre_n_s 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {twl+twlw+tpre-tedge} {tcyc})
vwen   wen_s   0 pulse(0 {vdd} {tstart+twen} {tedge} {tedge} {twl+twlw+tend-twen-tedge} {tcyc})
vboost boost_s 0 pulse(0 {vdd} {tstart+twl+tboost} {tedge} {tedge} {twlw+tend-tboost-tedge} {tcyc})
vdw    dw_s    0 {vdd}
vsai   sai_s   0 {vdd}
vsae   sae_s   0 0
rpre   pre_n_s pre_n 1k
rwen   wen_s   wen   1k
rboost boost_s boost 1k
rdw    dw_s    dw    1k
rsai   sai_s   sai   1k
rsae   sae_s   sae   1k

* wordlines, row 3 pulsed
vwl3 wl3_s 0 pulse(0 {vdd} {tstart+twl} {tedge} {tedge} {twlw-tedge} {tcyc})
rwl3 wl3_s wl3 200
vwloff wloff 0 0
rwl0  wloff wl0  200
rwl1  wloff wl1  200
rwl2  wloff wl2  200
rwl4  wloff wl4  200
rwl5  wloff wl5  200
rwl6  wloff wl6  200
rwl7  wloff wl7  200
rwl8  wloff wl8  200
rwl9  wloff wl9  200
rwl10 wloff wl10 200
rwl11 wloff wl11 200
rwl12 wloff wl12 200
rwl13 wloff wl13 200
rwl14 wloff wl14 200
rwl15 wloff wl15 200

* row 3 holds 0, the others hold 0 so they all leak into the boosted blb
.ic v(xcol.xcell3.q)=0 v(xcol.xcell3.qb)={vdd}
.ic v(xcol.xcell0.q)=0 v(xcol.xcell0.qb)={vdd} v(xcol.xcell1.q)=0 v(xcol.xcell1.qb)={vdd}
.ic v(xcol.xcell2.q)=0 v(xcol.xcell2.qb)={vdd} v(xcol.xcell4.q)=0 v(xcol.xcell4.qb)={vdd}
.ic v(xcol.xcell5.q)=0 v(xcol.xcell5.qb)={vdd} v(xcol.xcell6.q)=0 v(xcol.xcell6.qb)={vdd}
.ic v(xcol.xcell7.q)=0 v(xcol.xcell7.qb)={vdd} v(xcol.xcell8.q)=0 v(xcol.xcell8.qb)={vdd}
.ic v(xcol.xcell9.q)=0 v(xcol.xcell9.qb)={vdd} v(xcol.xcell10.q)=0 v(xcol.xcell10.qb)={vdd}
.ic v(xcol.xcell11.q)=0 v(xcol.xcell11.qb)={vdd} v(xcol.xcell12.q)=0 v(xcol.xcell12.qb)={vdd}
.ic v(xcol.xcell13.q)=0 v(xcol.xcell13.qb)={vdd} v(xcol.xcell14.q)=0 v(xcol.xcell14.qb)={vdd}
.ic v(xcol.xcell15.q)=0 v(xcol.xcell15.qb)={vdd}
.ic v(xcol.xsa.sn)={vdd} v(xcol.xsa.snb)={vdd}

.control
set num_threads=1
tran 2p 6.5n

let q3 = v(xcol.xcell3.q)
let qb3 = v(xcol.xcell3.qb)
let plate = v(xcol.xwd.plate)
let vpg_bl = v(wl3) - v(bl)
let vpg_blb = v(wl3) - v(blb)

* first write flips the cell, the second writes the same value
let k = 0
while k < 2
  let t0 = tstart + k*tcyc
  let tb0 = t0 + twl + tboost
  let tb1 = t0 + twl + twlw + tend + tedge
  let tw1 = t0 + twl + twlw + 0.3e-9
  let tchk = t0 + twl + twlw + 0.6e-9
  let vlo = 0.1*vsup
  let vhi = 0.9*vsup

  let vneg = 1e9
  meas tran vneg min v(blb) from=$&tb0 to=$&tb1
  if vneg < 1e8
    let vneg_mv = vneg*1000
    echo "vneg_mv = $&vneg_mv"
  end

  let pg1 = -1e9
  let pg2 = -1e9
  meas tran pg1 max vpg_bl from=$&t0 to=$&tw1
  meas tran pg2 max vpg_blb from=$&t0 to=$&tw1
  if pg1 > -1e8 & pg2 > -1e8
    let vpg_max_v = pg1
    if pg2 > pg1
      let vpg_max_v = pg2
    end
    echo "vpg_max_v = $&vpg_max_v"
  end

  let tf = -1
  meas tran tf trig plate val=$&vhi fall=1 td=$&t0 targ plate val=$&vlo fall=1 td=$&t0
  if tf > 0
    let plate_fall_ps = tf*1e12
    echo "plate_fall_ps = $&plate_fall_ps"
  end

  let qend = -1e9
  let qbend = -1e9
  meas tran qend find q3 at=$&tchk
  meas tran qbend find qb3 at=$&tchk
  if qend > -1e8 & qbend > -1e8
    let flipped = 0
    if qend > qbend
      let flipped = 1
    end
    echo "flipped = $&flipped"
  end
  let k = k + 1
end

* waveforms for the datasheet plot
set wr_singlescale
wrdata waves.txt v(wl3) v(bl) v(blb) plate
.endc
.end

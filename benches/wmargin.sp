* wmargin: write margin of one mismatch sample, dc flip level and boosted write

.include cells/column.sp

* write cycle, also used for the dc run where noted; the wordline width twlw and the wordline-to-BOOST
* delay tboost are the macro's at sf (checkerboard bench at sf, extracted columns, commit e3a2302,
* make starts: t_wl_high_ns 1.410, t_wl_boost_ns 0.694); the other edges are this bench's own
.param tstart=0.5n twen=0.1n twl=0.2n twlw=1.41n tboost=0.69n tend=0.15n tpre=0.3n tedge=0.1n
* bitline ramp of the dc run, slow across the flip region
.param vramp_hi=0.7 vramp_lo=-0.4 tramp=1n tslow=22n
.param mode=0
* periphery and wordline at VDDP less its 60 mV droop budget, cell on VDD; in that macro write the
* lowest VDDP is 22.3 mV below VDD (vddp_min_v 1.0577 at sf)
.param droop=0.06
.csparam tstart={tstart} twl={twl} twlw={twlw} tboost={tboost} tend={tend} tedge={tedge} vsup={vdd-droop} tramp={tramp} tslow={tslow}

xcol bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n dw wen boost sae sai so sob vdd vdd vddp vssa 0 column

* supplies
vdd  vdd  0 {vdd}
vddp vddp 0 {vdd-droop}

* bitline forcing for the dc run, opened for the transient write
vbl_s  bl_s  0 {vdd-droop}
vblb_s blb_s 0 pwl(0 {vdd-droop} {tramp} {vramp_hi} {tramp+tslow} {vramp_lo})
rbl_s  bl_s  bl  {mode == 0 ? 10 : 1e12}
rblb_s blb_s blb {mode == 0 ? 10 : 1e12}

* control; in the dc run precharge is off, the driver idle and the wordline held high
vpre   pre_n_s 0 pulse(0 {vdd-droop} {mode == 0 ? 0 : tstart} {tedge} {tedge} {mode == 0 ? 100n : twl+twlw+tpre-tedge} 200n)
vwen   wen_s   0 pulse(0 {mode == 0 ? 0 : vdd-droop} {tstart+twen} {tedge} {tedge} {twl+twlw+tend-twen-tedge} 200n)
vboost boost_s 0 pulse(0 {mode == 0 ? 0 : vdd-droop} {tstart+twl+tboost} {tedge} {tedge} {twlw+tend-tboost-tedge} 200n)
vwl3   wl3_s   0 pulse(0 {vdd-droop} {mode == 0 ? 0 : tstart+twl} {tedge} {tedge} {mode == 0 ? 100n : twlw-tedge} 200n)
vdw    dw_s    0 {vdd-droop}
vsai   sai_s   0 {vdd-droop}
vsae   sae_s   0 0
rpre   pre_n_s pre_n 1k
rwen   wen_s   wen   1k
rboost boost_s boost 1k
rdw    dw_s    dw    1k
rsai   sai_s   sai   1k
rsae   sae_s   sae   1k
rwl3   wl3_s   wl3   200

* unselected rows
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

* sense-amplifier output loads
xlso  so_l  so  vddp 0 sg13g2_inv_1
xlsob sob_l sob vddp 0 sg13g2_inv_1
.include sg13g2_stdcell.spice

* row 3 is written from 0 to 1, the other rows hold 0 and leak into the boosted blb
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

* flip level, blb ramped slowly with wl and bl at vddp
let tstop = tramp + tslow
* 20 ps steps on the slow ramp and 5 ps in the write: 20 samples at sf gave a margin of 288.11 mV
* mean and 14.85 mV sigma, and a flip 326.3 ps after the wordline, against 288.27, 14.87 and 326.4
* at 5 ps and 2 ps, in 47 % of the CPU time
tran 20p $&tstop
let dq = v(xcol.xcell3.q) - v(xcol.xcell3.qb)
* measure a crossing only where one exists, so no meas fails
let flip = 1e9
if vecmax(dq) > 0
  meas tran flip find v(blb) when dq=0 cross=1
end
set have_flip = 0
if flip < 1e8
  let flip_level_mv = flip*1000
  echo "flip_level_mv = $&flip_level_mv"
  set have_flip = 1
  set flip_level = "$&flip_level_mv"
end

* boosted write of the same sample
alterparam mode=1
reset
let tstop = tstart + twl + twlw + 1.5e-9
tran 5p $&tstop
let dq = v(xcol.xcell3.q) - v(xcol.xcell3.qb)
let wl50 = 0.5*vsup
let tb0 = tstart + twl + tboost
let tb1 = tstart + twl + twlw + tend + tedge
let tchk = tstart + twl + twlw + 1n

let vneg = 1e9
meas tran vneg min v(blb) from=$&tb0 to=$&tb1
let have_boost = 0
if vneg < 1e8
  let have_boost = 1
  let boosted_mv = vneg*1000
  echo "boosted_mv = $&boosted_mv"
end

let twlr = -1
let twlf = -1
let tcross = -1
meas tran twlr when v(wl3)=$&wl50 rise=1
meas tran twlf when v(wl3)=$&wl50 fall=1
if vecmax(dq) > 0
  meas tran tcross when dq=0 cross=1
end
let dqend = -1e9
meas tran dqend find dq at=$&tchk

let flip_ok = 0
if tcross > 0 & twlr > 0
  let flip_time_ps = (tcross - twlr)*1e12
  echo "flip_time_ps = $&flip_time_ps"
  if twlf > 0 & tcross < twlf & dqend > 0
    let flip_ok = 1
  end
end
echo "flip_ok = $&flip_ok"

* the flip level is kept in a variable because reset starts a new plot
if $have_flip > 0 & have_boost > 0
  let wm_mv = $flip_level - boosted_mv
  echo "wm_mv = $&wm_mv"
end
.endc
.end

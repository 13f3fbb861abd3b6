* power header: wake ramp, on-resistance and off-current
vdd vdd 0 {vdd}
vsleep sleep 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)

xh sleep 0 vdd vddp fen 0 power_header

* estimated periphery capacitance on vddp
cvddp vddp 0 2p

* peak periphery current, ramped in well after the wake so it reads as dc; the macro's write
* peaks at 5.5 mA at ff (doc/notes/header_size.md)
iload vddp 0 pwl(0 0 40n 0 41n 6m)

* second header, off, with its rail held at 0 V for the off-current
xhoff vdd 0 vdd vddp_off fen_off 0 power_header
voff vddp_off 0 0

* footer enable: RET falls with SLEEP held high, so one pull-up alone raises FEN into the
* sixteen column footers, and VSSA starts from its retention level
vret ret 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
xhret vdd ret vdd vddp_ret fen_ret 0 power_header
vret_off vddp_ret 0 0
xrail0 vssa fen_ret 0 array_rail
xrail1 vssa fen_ret 0 array_rail
xrail2 vssa fen_ret 0 array_rail
xrail3 vssa fen_ret 0 array_rail
xrail4 vssa fen_ret 0 array_rail
xrail5 vssa fen_ret 0 array_rail
xrail6 vssa fen_ret 0 array_rail
xrail7 vssa fen_ret 0 array_rail
xrail8 vssa fen_ret 0 array_rail
xrail9 vssa fen_ret 0 array_rail
xrail10 vssa fen_ret 0 array_rail
xrail11 vssa fen_ret 0 array_rail
xrail12 vssa fen_ret 0 array_rail
xrail13 vssa fen_ret 0 array_rail
xrail14 vssa fen_ret 0 array_rail
xrail15 vssa fen_ret 0 array_rail

* wire, which brings FEN to about 0.25 pF with the footer gates
cw_fen fen_ret 0 130f

* the array's source rail
cvssa vssa 0 0.5p

.ic v(vddp)=0 v(xh.gate)={vdd} v(vssa)=0.2 v(fen_ret)=0

.control
set num_threads=1
tran 10p 50n

let supply = v(vdd)[0]
let half = supply / 2
let target = 0.95 * supply

let t_ramp = -1
meas tran t_ramp trig v(sleep) val=$&half fall=1 targ v(vddp) val=$&target rise=1
let inrush = 1
meas tran inrush min i(vdd) from=2n to=38n
let v_idle = -1
meas tran v_idle avg v(vddp) from=37n to=39n
let v_load = -1
meas tran v_load avg v(vddp) from=47n to=49n
let i_off = -1
meas tran i_off avg i(voff) from=20n to=50n
let v_ret = -1
meas tran v_ret find v(vssa) at=2n
let t_vssa = -1
meas tran t_vssa trig v(ret) val=$&half fall=1 targ v(vssa) val=10m fall=1
let v_after = 1
meas tran v_after max v(vssa) from=10n to=50n

if t_ramp > 0
  let t_ramp_ns = 1e9 * t_ramp
  echo "t_ramp_ns = $&t_ramp_ns"
end
if inrush < 1
  let inrush_ma = -1e3 * inrush
  echo "inrush_ma = $&inrush_ma"
end
if (v_idle > 0) & (v_load > 0)
  let droop_mv = 1e3 * (supply - v_load)
  let r_on_ohm = (v_idle - v_load) / 6m
  echo "droop_mv = $&droop_mv"
  echo "r_on_ohm = $&r_on_ohm"
end
if i_off > -1
  let ioff_na = 1e9 * i_off
  echo "ioff_na = $&ioff_na"
end
if (v_ret > 10m) & (t_vssa > 0) & (v_after < 10m)
  let t_vssa_ns = 1e9 * t_vssa
  echo "t_vssa_ns = $&t_vssa_ns"
end
.endc

.end

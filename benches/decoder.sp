row decoder: all addresses, replica row, iso clamps

.param tslot=4n tedge=0.1n
vdd  vdd  0 {vdd}
vddp vddp 0 pwl(0 {vdd} 84n {vdd} 85n 0 88n 0 96n {vdd})

* address counts up one word a slot, enable pulse inside each slot
va0 a0_s 0 pulse(0 {vdd} {1*tslot} {tedge} {tedge} {1*tslot-tedge} {2*tslot})
va1 a1_s 0 pulse(0 {vdd} {2*tslot} {tedge} {tedge} {2*tslot-tedge} {4*tslot})
va2 a2_s 0 pulse(0 {vdd} {4*tslot} {tedge} {tedge} {4*tslot-tedge} {8*tslot})
va3 a3_s 0 pulse(0 {vdd} {8*tslot} {tedge} {tedge} {8*tslot-tedge} {16*tslot})
vwlen wlen_s 0 pulse(0 {vdd} 1n {tedge} {tedge} 1.5n {tslot})
viso iso_s 0 pwl(0 0 65n 0 65.1n {vdd})
ra0 a0_s ar0 1k
ra1 a1_s ar1 1k
ra2 a2_s ar2 1k
ra3 a3_s ar3 1k
rwlen wlen_s wlen 1k
riso iso_s iso 1k

xdec ar0 ar1 ar2 ar3 wlen iso wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl vddp vdd 0 row_decoder

* one row of cells on wl5
xc0  vdd vdd wl5 vdd 0 0 bitcell
xc1  vdd vdd wl5 vdd 0 0 bitcell
xc2  vdd vdd wl5 vdd 0 0 bitcell
xc3  vdd vdd wl5 vdd 0 0 bitcell
xc4  vdd vdd wl5 vdd 0 0 bitcell
xc5  vdd vdd wl5 vdd 0 0 bitcell
xc6  vdd vdd wl5 vdd 0 0 bitcell
xc7  vdd vdd wl5 vdd 0 0 bitcell
xc8  vdd vdd wl5 vdd 0 0 bitcell
xc9  vdd vdd wl5 vdd 0 0 bitcell
xc10 vdd vdd wl5 vdd 0 0 bitcell
xc11 vdd vdd wl5 vdd 0 0 bitcell
xc12 vdd vdd wl5 vdd 0 0 bitcell
xc13 vdd vdd wl5 vdd 0 0 bitcell
xc14 vdd vdd wl5 vdd 0 0 bitcell
xc15 vdd vdd wl5 vdd 0 0 bitcell

* estimated load of the other rows, 16 cells of gate and wire (22.5 fF from a charge run on 16 cells)
cw0  wl0  0 22.5f
cw1  wl1  0 22.5f
cw2  wl2  0 22.5f
cw3  wl3  0 22.5f
cw4  wl4  0 22.5f
cw6  wl6  0 22.5f
cw7  wl7  0 22.5f
cw8  wl8  0 22.5f
cw9  wl9  0 22.5f
cw10 wl10 0 22.5f
cw11 wl11 0 22.5f
cw12 wl12 0 22.5f
cw13 wl13 0 22.5f
cw14 wl14 0 22.5f
cw15 wl15 0 22.5f

.control
set num_threads=1
tran 20p 100n 0 200p
meas tran vsup find v(vdd) at=1n
let vh = 0.5*vsup

* address checks
let bits = 0
let twl = 0
let rwlok = 0
let skew = 0
foreach a 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let t1 = $a*4e-9 + 0.9e-9
  let t2 = $a*4e-9 + 3.9e-9
  let ok = 1
  foreach w 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let mx = -1
    meas tran mx max v(wl$w) from=$&t1 to=$&t2
    if $w = $a
      if mx < vh
        let ok = 0
      end
    else
      if mx > 0.1
        let ok = 0
      end
    end
  end
  let mr = -1
  meas tran mr max v(rwl) from=$&t1 to=$&t2
  if mr > vh
    let rwlok = rwlok + 1
  end
  let bits = bits + ok
  let d = -1
  meas tran d trig v(wlen) val=$&vh rise=1 td=$&t1 targ v(wl$a) val=$&vh rise=1 td=$&t1
  if d > twl
    let twl = d
  end
  if $a = 5
    let tw = -1
    let tr = -1
    meas tran tw when v(wl5)=$&vh rise=1 td=$&t1
    meas tran tr when v(rwl)=$&vh rise=1 td=$&t1
    if tw > 0 & tr > 0
      let skew = (tr - tw)*1e12
    end
  end
end

* iso high, including a vddp drop and ramp, with enable still pulsing
let isomax = -1
foreach w 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let mx = -1
  meas tran mx max v(wl$w) from=66n to=100n
  if mx > isomax
    let isomax = mx
  end
end
meas tran mr max v(rwl) from=66n to=100n
let iso_ok = 0
if isomax < 0.1 & isomax > -1 & mr < 0.1
  let iso_ok = 1
end

let t_wl_ps = twl*1e12
let wl_iso_max_mv = isomax*1e3
echo "bits_ok = $&bits"
echo "rwl_ok = $&rwlok"
echo "t_wl_ps = $&t_wl_ps"
echo "t_rwl_skew_ps = $&skew"
echo "iso_ok = $&iso_ok"
echo "wl_iso_max_mv = $&wl_iso_max_mv"
.endc
.end

* output latch capture and retention through isolation
.include sg13g2_stdcell.spice

vdd vdd 0 {vdd}

* sense outputs and enable from the vddp domain
vso so 0 pwl(0 0 1n 0 1.05n {vdd} 2n {vdd} 2.05n 0
+ 5n 0 5.05n {vdd} 6n {vdd} 6.05n 0
+ 10n 0 10.05n {vdd/2} 12n {vdd/2} 12.05n 0
+ 20n 0 20.05n {vdd} 21n {vdd} 21.05n 0)
vsob sob 0 pwl(0 0 3n 0 3.05n {vdd} 4n {vdd} 4.05n 0
+ 8n 0 8.05n {vdd} 9n {vdd} 9.05n 0
+ 10n 0 10.05n {vdd/2} 12n {vdd/2} 12.05n 0
+ 17n 0 17.05n {vdd} 18n {vdd} 18.05n 0)
vqle qle 0 pwl(0 0 1.2n 0 1.25n {vdd} 1.7n {vdd} 1.75n 0
+ 3.2n 0 3.25n {vdd} 3.7n {vdd} 3.75n 0
+ 5.2n 0 5.25n {vdd} 5.7n {vdd} 5.75n 0
+ 8n 0 8.05n {vdd} 9n {vdd} 9.05n 0
+ 10n 0 10.05n {vdd/2} 12n {vdd/2} 12.05n 0
+ 17.2n 0 17.25n {vdd} 17.7n {vdd} 17.75n 0
+ 20n 0 20.05n {vdd} 21n {vdd} 21.05n 0)

* isolation from the always-on sequencer
viso iso 0 pwl(0 0 7n 0 7.05n {vdd} 15n {vdd} 15.05n 0 19n 0 19.05n {vdd} 22n {vdd} 22.05n 0)

xl so sob qle iso q vdd 0 output_latch

* kit inverter and estimated wire on Q
xload qbuf q vdd 0 sg13g2_inv_1
cwq q 0 2f

.ic v(xl.qn)={vdd} v(xl.qp)=0

.control
set num_threads=1
tran 5p 24n

* capture 1, 0, 1
let q1 = 0
meas tran q1 find v(q) at=2.5n
meas tran q2 find v(q) at=4.5n
meas tran q3 find v(q) at=6.5n

* hold 1 through isolation: wrong data with enable, inputs at mid rail, inputs at 0, release
meas tran q4 find v(q) at=8.9n
meas tran q5 find v(q) at=11.9n
meas tran q6 find v(q) at=14n
meas tran q7 find v(q) at=16n

* capture 0 after release, then hold it the same way
meas tran q8 find v(q) at=18.5n
meas tran q9 find v(q) at=20.9n
meas tran q10 find v(q) at=23n

let supply = v(vdd)[0]
let half = supply / 2
let t_rise = -1
let t_fall = -1
meas tran t_rise trig v(qle) val=$&half rise=1 targ v(q) val=$&half rise=1
meas tran t_fall trig v(qle) val=$&half rise=2 targ v(q) val=$&half fall=1

let high = 0.8 * supply
let low = 0.2 * supply
let bits_ok = 0
if q1 > high
  let bits_ok = bits_ok + 1
end
if q2 < low
  let bits_ok = bits_ok + 1
end
if q3 > high
  let bits_ok = bits_ok + 1
end
if q4 > high
  let bits_ok = bits_ok + 1
end
if q5 > high
  let bits_ok = bits_ok + 1
end
if q6 > high
  let bits_ok = bits_ok + 1
end
if q7 > high
  let bits_ok = bits_ok + 1
end
if q8 < low
  let bits_ok = bits_ok + 1
end
if q9 < low
  let bits_ok = bits_ok + 1
end
if q10 < low
  let bits_ok = bits_ok + 1
end
echo "bits_ok = $&bits_ok"

if (t_rise > 0) & (t_fall > 0)
  let tq_ps = 1e12 * t_rise
  if t_fall > t_rise
    let tq_ps = 1e12 * t_fall
  end
  echo "tq_ps = $&tq_ps"
end
.endc

.end

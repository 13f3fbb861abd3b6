* retention hold margin: one mismatched bitcell at vdd minus the settled vssa of a column

.include cells/column.sp

vdd vdd 0 {vdd}

* column in retention: footer off, periphery off with vddp and its lines at 0 V, wordlines low
vfen fen 0 0
vvddp vddp 0 0
vpre_n pre_n 0 0
vwen wen 0 0
vboost boost 0 0
vsae sae 0 0
vsai sai 0 0
vdw dw 0 0
vwl wl 0 0
xcol bl blb wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl
+ pre_n dw wen boost sae sai so sob fen vdd vddp vssa 0 column

* checkerboard down the column
.nodeset v(xcol.xcell0_q)=0 v(xcol.xcell0_qb)={vdd}
.nodeset v(xcol.xcell1_q)={vdd} v(xcol.xcell1_qb)=0
.nodeset v(xcol.xcell2_q)=0 v(xcol.xcell2_qb)={vdd}
.nodeset v(xcol.xcell3_q)={vdd} v(xcol.xcell3_qb)=0
.nodeset v(xcol.xcell4_q)=0 v(xcol.xcell4_qb)={vdd}
.nodeset v(xcol.xcell5_q)={vdd} v(xcol.xcell5_qb)=0
.nodeset v(xcol.xcell6_q)=0 v(xcol.xcell6_qb)={vdd}
.nodeset v(xcol.xcell7_q)={vdd} v(xcol.xcell7_qb)=0
.nodeset v(xcol.xcell8_q)=0 v(xcol.xcell8_qb)={vdd}
.nodeset v(xcol.xcell9_q)={vdd} v(xcol.xcell9_qb)=0
.nodeset v(xcol.xcell10_q)=0 v(xcol.xcell10_qb)={vdd}
.nodeset v(xcol.xcell11_q)={vdd} v(xcol.xcell11_qb)=0
.nodeset v(xcol.xcell12_q)=0 v(xcol.xcell12_qb)={vdd}
.nodeset v(xcol.xcell13_q)={vdd} v(xcol.xcell13_qb)=0
.nodeset v(xcol.xcell14_q)=0 v(xcol.xcell14_qb)={vdd}
.nodeset v(xcol.xcell15_q)={vdd} v(xcol.xcell15_qb)=0

* cell under test, bitlines and wordline low, its vssa pin set from the column's level
xc 0 0 0 vdd vssa_cell 0 bitcell
vvssa vssa_cell 0 0

* forcing sources: each holds one storage node at the other node minus or plus vk, so one sweep
* of vk walks both butterfly curves along the same diagonals q - qb = -vk
vk k 0 0
efq fq 0 xc.qb k 1
rfq fq xc.q 1e12
efqb fqb k xc.q 0 1
rfqb fqb xc.qb 1e12

.csparam supply = {vdd}

.control
set num_threads=1

* settled vssa; the vectors that the sweep lines read are made here, in the constant plot, since
* $& looks only there and in the current plot
let vssa_found = -1
let span = 0
let k_low = 0
let cells_held = 0
op
let vssa_found = v(vssa)
let half = (supply - vssa_found) / 2
let span = supply - vssa_found
let k_low = -span
if v(xcol.xcell0_qb) - v(xcol.xcell0_q) > half
  let cells_held = cells_held + 1
end
if v(xcol.xcell1_q) - v(xcol.xcell1_qb) > half
  let cells_held = cells_held + 1
end
if v(xcol.xcell2_qb) - v(xcol.xcell2_q) > half
  let cells_held = cells_held + 1
end
if v(xcol.xcell3_q) - v(xcol.xcell3_qb) > half
  let cells_held = cells_held + 1
end
if v(xcol.xcell4_qb) - v(xcol.xcell4_q) > half
  let cells_held = cells_held + 1
end
if v(xcol.xcell5_q) - v(xcol.xcell5_qb) > half
  let cells_held = cells_held + 1
end
if v(xcol.xcell6_qb) - v(xcol.xcell6_q) > half
  let cells_held = cells_held + 1
end
if v(xcol.xcell7_q) - v(xcol.xcell7_qb) > half
  let cells_held = cells_held + 1
end
if v(xcol.xcell8_qb) - v(xcol.xcell8_q) > half
  let cells_held = cells_held + 1
end
if v(xcol.xcell9_q) - v(xcol.xcell9_qb) > half
  let cells_held = cells_held + 1
end
if v(xcol.xcell10_qb) - v(xcol.xcell10_q) > half
  let cells_held = cells_held + 1
end
if v(xcol.xcell11_q) - v(xcol.xcell11_qb) > half
  let cells_held = cells_held + 1
end
if v(xcol.xcell12_qb) - v(xcol.xcell12_q) > half
  let cells_held = cells_held + 1
end
if v(xcol.xcell13_q) - v(xcol.xcell13_qb) > half
  let cells_held = cells_held + 1
end
if v(xcol.xcell14_qb) - v(xcol.xcell14_q) > half
  let cells_held = cells_held + 1
end
if v(xcol.xcell15_q) - v(xcol.xcell15_qb) > half
  let cells_held = cells_held + 1
end

if (cells_held = 16) & (vssa_found > 0) & (vssa_found < supply / 2)
  let vssa_mv = 1000 * vssa_found
  echo "vssa_mv = $&vssa_mv"
  alter vvssa = $&vssa_found

  * hold butterfly; p is the sum of the nodes, so half the distance between the curves in p at
  * one vk is the side of a square between them, and the margin is the largest square of the
  * smaller lobe
  alter rfq = 1e-3
  dc vk $&k_low $&span 20m
  let p_a = v(xc.q) + v(xc.qb)

  alter rfq = 1e12
  alter rfqb = 1e-3
  dc vk $&k_low $&span 20m
  let p_b = v(xc.q) + v(xc.qb)

  let gap = (dc1.p_a - p_b) / 2
  let lobe_low = vecmax(gap)
  let lobe_high = vecmax(-gap)
  let hold_mv = 1000 * lobe_low
  if lobe_high < lobe_low
    let hold_mv = 1000 * lobe_high
  end
  echo "hold_mv = $&hold_mv"
else
  echo "column operating point not in retention: $&cells_held of 16 cells held, vssa $&vssa_found V"
end
.endc

.end

* bitcell read noise margin, one mismatch sample
xc bl blb wl vdd 0 0 bitcell
vdd vdd 0 {vdd}
vddp vddp 0 {vdd}
vwl wl vddp 0
vbl bl vddp 0
vblb blb vddp 0

* forcing sources on the storage nodes, switched in one at a time by their series resistors
vfq fq 0 0
rfq fq xc.q 1e12
vfqb fqb 0 0
rfqb fqb xc.qb 1e12

.csparam supply = {vdd}

.control
set num_threads=1

* rnm is the side of the largest square in the Q = 0 lobe of the read butterfly (Seevinck), which is
* the largest equal dc noise in series with both inverter inputs that the cell survives; a lobe that
* has closed because the read flips the cell gives a negative side
alter rfq = 1e-3
dc vfq 0 $&supply 2m
let k_a = v(xc.qb) - v(fq)
let p_a = v(xc.qb) + v(fq)

alter rfq = 1e12
alter rfqb = 1e-3
dc vfqb 0 $&supply 2m
let k_b = v(fqb) - v(xc.q)
let p_b = v(fqb) + v(xc.q)

* k falls along curve a and rises along curve b, so one pass interpolates a onto the points of b
let k_a = dc1.k_a
let p_a = dc1.p_a
let n_a = length(k_a)
let n_b = length(k_b)
let best = -1
let found = 0
let j = n_a - 2
let i = 0
while i < n_b
  if k_b[i] >= 0
    while (j > 0) & (k_a[j] < k_b[i])
      let j = j - 1
    end
    if (k_a[j] >= k_b[i]) & (k_a[j+1] <= k_b[i])
      let frac = (k_b[i] - k_a[j+1]) / (k_a[j] - k_a[j+1])
      let p_cross = p_a[j+1] + frac * (p_a[j] - p_a[j+1])
      let side = (p_cross - p_b[i]) / 2
      let found = 1
      if side > best
        let best = side
      end
    end
  end
  let i = i + 1
end

if found = 1
  let rnm_mv = 1000 * best
  echo "rnm_mv = $&rnm_mv"
else
  echo "read butterfly curves did not overlap"
end
.endc

.end

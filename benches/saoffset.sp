* sense amplifier input offset, one mismatch sample
.include sg13g2_stdcell.spice
.include cells/control.sp

vddp vddp 0 {vdd}
vdd vdd 0 {vdd}

* bitline sources, common mode at the 200 mV read split
vcm cm 0 {vdd-0.1}
vdbl bls cm dc 0
vdblb blbs cm dc 0
rbl bls bl 5k
rblb blbs blb 5k

* bitline load measured on the extracted column with the amplifier isolated (column_loads bench,
* 25.35 and 25.76 fF at tt for BLB and BL), so the extracted amplifier runs alone
cbl bl 0 25.5f
cblb blb 0 25.5f

* sense enable and isolation from the control block's own gates, fed by a falling replica line
* The other 15 amplifiers and the 14 fF wire of each line are line charge, as in the control bench
* (column_loads bench, extracted column: SAE 4.94 fF, SAI 1.59 fF a column), and the replica sense gate
* carries the wordline enable driver of cells/control.sp.
vkill kill_s 0 pwl(0 0 100p 0 200p {vdd})
rkill kill_s kill 1k
vwen wen_b 0 {vdd}
xtiming kill wen_b sae sai vddp 0 sense_timing
cl_sae sae 0 93f
cl_sai sai 0 39f

xsa bl blb sae sai so sob vddp 0 sense_amp

* output latch inputs
xlso  so_load  so  vdd 0 sg13g2_inv_1
xlsob sob_load sob vdd 0 sg13g2_inv_1

.control
set num_threads=1

* bisection over +-100 mV; an edge never moved means no crossing was found
let lo = -0.1
let hi = 0.1
let lo_moved = 0
let hi_moved = 0
let broken = 0
let step = 0
while step < 7
  let mid = (lo + hi) / 2
  let half = mid / 2
  let nhalf = -half
  alter vdbl dc = $&half
  alter vdblb dc = $&nhalf
* 10 ps steps: 20 samples gave the same sigma as 2 ps steps at ss (5.256 mV) and 5.419 against
* 5.422 mV at tt, one sample a search step apart, in a third of the CPU time
  tran 10p 3n
  if step = 0
    let half_supply = v(vddp)[0] / 2
    let tsae = -1
    let tsai = -1
    meas tran tsae when v(sae)=half_supply rise=1
    meas tran tsai when v(sai)=half_supply rise=1
    let lag = -1
    if tsae > 0 & tsai > 0
      let lag = (tsai - tsae) * 1e12
    end
    set lag_text = "$&lag"
  end
  let last = length(v(so)) - 1
  let supply = v(vddp)[0]
  let so_end = v(so)[last]
  let sob_end = v(sob)[last]
  let decision = -1
  if (so_end > 0.8 * supply) & (sob_end < 0.2 * supply)
    let decision = 1
  end
  if (sob_end > 0.8 * supply) & (so_end < 0.2 * supply)
    let decision = 0
  end
  if (so_end > 0.8 * supply) & (sob_end > 0.8 * supply)
    let decision = 2
  end
  set decision = "$&decision"

* search state lives in the const plot, so drop each tran plot first
  destroy all
  setplot const
  if $decision = 1
    let hi = mid
    let hi_moved = 1
  end
  if $decision = 0
    let lo = mid
    let lo_moved = 1
  end
  if $decision < 0
    let broken = 1
  end

* a latch still balanced at the end of the run sits at its offset, so the search stops there
  if $decision = 2
    let lo = mid
    let hi = mid
    let step = 7
  end
  let step = step + 1
end

if (lo_moved = 1) & (hi_moved = 1) & (broken = 0)
  let offset_mv = 1000 * (lo + hi) / 2
  echo "offset_mv = $&offset_mv"
  if $lag_text > 0
    echo "sai_lag_ps = $lag_text"
  end
else
  echo "offset search found no decision crossing within +-100 mV"
end
rusage traniter tranpoints trantime
.endc

.end

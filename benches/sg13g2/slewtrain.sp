* slewtrain.sp  quasi-floating gates under a repeated slew step
* ----------------------------------------------------------------------------
* The input repeats the step of step.sp as a square wave. It rests at vlow for
* 1 us, then steps up by vstep for 3 us and down for 3 us, every 6 us. Each
* train runs 40 cycles from an operating point in which .ic holds both
* quasi-floating gates at one offset from g11. Each gate is read against g11
* 1 ns before every rising edge, and a line fitted to the second half of the
* train gives its drift per cycle at the mean level of that half.
*
* Trains from -200, -100, -50, 0 and +50 mV give each gate levels that drift
* up and levels that drift down. Zero drift is interpolated between the
* highest level that drifts up and the lowest that drifts down. A sixth and
* then a seventh train start both gates at the interpolated level, and each
* adds its point to the next interpolation. One period from the settled
* levels, at the time step of step.sp, reads both slew rates as step.sp does.
*
* The drift read from -100 to +50 mV on a gate that does not conduct (SKY130
* at ss_cold) stays within 0.2 uV per cycle. A gate whose drift changes by
* less than 0.1 uV per cycle for each mV across the last interpolation, or
* whose trains never drift both ways, has no settled level, since the level
* would then be uncertain by more than 2 mV. Without a level for both gates,
* nothing is printed and the rows count the figures as missing.
*
* gmin is far below the pseudo-resistor's conductance, as in powerup.sp. KLU
* with 500 iterations takes the place of Sparse 1.3, whose forced operating
* point fails at the cold corners and falls back to a ramp from 0 V that fires
* the power-up hold. A train whose gate is not at its forced offset at 0 s is
* left out. vntol and abstol are far below their defaults, which read +5.7 uV
* per cycle on the SKY130 gate at tt_cold, where it drifts by -0.2. The trains
* step by 5 ns at most and read the first edge at tt within 0.4 % of step.sp.
* One corner, seven trains and the slew period, takes about 150 s on one core
* of this machine.
* ----------------------------------------------------------------------------

.option gmin  = 1e-18
.option klu   itl1 = 500
.option vntol = 1e-12 abstol = 1e-18

.param    vlow     = 0.2
.csparam  vstep    = {vstep}

* g11 level in V and gate offsets in mV, set by the control block
.param    base     = 0
.param    offset9  = 0
.param    offset10 = 0

Vdd   vdd  0     {vdd}
Ibias vdd  ibias 5u
Vin   inp  0     pulse({vlow} {vlow + vstep} 1u 1n 1n {3u - 1n} 6u)
Cload out  0     {cload}

Xdut vdd 0 inp out out ibias ota_classab

.ic v(xdut.qfg9) = {base + 1m * offset9} v(xdut.qfg10) = {base + 1m * offset10}

.control
save v(out) v(xdut.qfg9) v(xdut.qfg10) v(xdut.g11)

* Settings and results live in the const plot, since each tran starts a new one
setplot const
let cycles     = 40
let period     = 6u
let tmax       = 5n
let tedge      = 0.5n
let resolution = 0.2
let tolerance  = 2
let first      = cycles / 2
let tstop      = 1u + cycles * period
let train      = 0
let count      = 5

let start9     = vector(7) * 0
let start9[0]  = -200
let start9[1]  = -100
let start9[2]  = -50
let start9[4]  = 50
let start10    = start9
let level9     = vector(7)
let level10    = vector(7)
let held9      = vector(7) * 0
let held10     = vector(7) * 0
let drift9     = vector(7)
let drift10    = vector(7)
let found9     = 0
let found10    = 0
let settled9   = 0
let settled10  = 0

* Level of g11
op
let base = v(xdut.g11)
alterparam base = $&base

* Trains
while train < count
  let offset9  = start9[train]
  let offset10 = start10[train]
  alterparam offset9  = $&offset9
  alterparam offset10 = $&offset10
  reset
  tran $&tmax $&tstop 0 $&tmax

  foreach gate 9 10
    let error = (v(xdut.qfg{$gate}) - v(xdut.g11)) / 1m
    let level = vector(cycles + 1)
    let k = 0
    while k <= cycles
      let tk = 1u + k * period - 1n
      meas tran level_k find error at = $&tk
      let level[k] = level_k
      let k = k + 1
    end

    let held{$gate}[train] = abs(error[0] - start{$gate}[train]) lt 1
    let late    = level[first, cycles]
    let index   = vector(cycles - first + 1) + first
    let centred = index - mean(index)
    let slope   = mean(centred * (late - mean(late))) / mean(centred ^ 2)
    let level{$gate}[train] = mean(late)
    let drift{$gate}[train] = slope / 1m
    let shown_start = start{$gate}[train]
    let shown_level = level{$gate}[train]
    let shown_drift = drift{$gate}[train]
    let shown_held  = held{$gate}[train]
    echo "train $&train qfg$gate: from $&shown_start mV (held $&shown_held), level $&shown_level mV, drift $&shown_drift uV per cycle"
  end
  let train = train + 1

  * Interpolation to zero drift
  if train >= 5
    foreach gate 9 10
      let upper_level = -1e3
      let upper_drift = 0
      let lower_level = 1e3
      let lower_drift = 0
      let i = 0
      while i < train
        let l = level{$gate}[i]
        let d = drift{$gate}[i]
        let kept = held{$gate}[i]
        if kept > 0 and d > 0 and l > upper_level
          let upper_level = l
          let upper_drift = d
        end
        if kept > 0 and d <= 0 and l < lower_level
          let lower_level = l
          let lower_drift = d
        end
        let i = i + 1
      end

      let found{$gate} = 0
      if upper_level > -1e3 and lower_level < 1e3
        let settled{$gate} = upper_level + upper_drift * (lower_level - upper_level) / (upper_drift - lower_drift)
        let across = (upper_drift - lower_drift) / (abs(lower_level - upper_level) + 1u)
        if train < 7 or across * tolerance >= resolution
          let found{$gate} = 1
        end
      end
    end
    if train < 7 and found9 * found10 > 0
      let start9[train]  = settled9
      let start10[train] = settled10
      let count = train + 1
    end
  end
end

* Figures at the settled levels
if found9 * found10 > 0
  let qfg_settled_mv = settled9
  print qfg_settled_mv
  let qfg_settled_mv = settled10
  print qfg_settled_mv

  alterparam offset9  = $&settled9
  alterparam offset10 = $&settled10
  reset
  tran $&tedge 7u 0 $&tedge

  meas tran out_low  find v(out) at = 0.999u
  meas tran out_high find v(out) at = 3.999u

  let rise_10 = out_low + 0.1 * vstep
  let rise_90 = out_low + 0.9 * vstep
  let t_rise_90 = 0
  let slew_rise_settled = 0
  meas tran t_rise_10 when v(out) = rise_10 rise = 1 from = 1u to = 4u
  meas tran t_rise_90 when v(out) = rise_90 rise = 1 from = 1u to = 4u
  if t_rise_90 > 0
    let slew_rise_settled = 0.8 * vstep / (t_rise_90 - t_rise_10) / 1e6
  end

  let fall_10 = out_high - 0.1 * vstep
  let fall_90 = out_high - 0.9 * vstep
  let t_fall_90 = 0
  let slew_fall_settled = 0
  meas tran t_fall_10 when v(out) = fall_10 fall = 1 from = 4u to = 7u
  meas tran t_fall_90 when v(out) = fall_90 fall = 1 from = 4u to = 7u
  if t_fall_90 > 0
    let slew_fall_settled = 0.8 * vstep / (t_fall_90 - t_fall_10) / 1e6
  end
  print slew_rise_settled slew_fall_settled
else
  echo "no settled level for qfg9 ($&found9) or qfg10 ($&found10), so no figure is printed"
end
.endc

.end

* slewtrain.sp  quasi-floating gates under a repeated slew step
* ----------------------------------------------------------------------------
* The input repeats the step of step.sp as a square wave. It rests at vlow for
* 1 us, then steps up by vstep for 3 us and down for 3 us, every 6 us. Each
* train runs 40 cycles from an operating point in which .ic holds both
* quasi-floating gates at one offset from g11. Each gate is read against g11
* as its mean over the last 0.1 us before every rising edge, and a line
* fitted to the second half of the train gives its drift per cycle at the
* mean level of that half. The method is that of the SKY130 testbench.
*
* Trains repeated at a 4 ns step, or at reltol 1e-4, moved the drift by up
* to 0.025 uV per cycle at tt and ss_cold. The floor is set at 0.03, and a
* train counts as drifting up or down only beyond it. Near the level the
* drift changes by at least 70 uV per cycle for each mV at tt, ss_cold and
* ff_hot, so the floor never limits the level here.
*
* Trains from -30, -10, +10 and +30 mV come first. A gate that has no train
* drifting up, or none drifting down, gets a fifth train from -50 or +50 mV.
* Each further train, up to six in all, starts at the mean of the two gates'
* levels interpolated to zero drift between the highest level whose drift is
* positive and the lowest whose drift is not. Both gates share each start,
* as on SKY130. A start within 0.01 mV of the last ends the trains.
*
* The highest train drifting up and the lowest drifting down bracket zero
* drift. Where the drift between them falls by at least half the floor for
* each mV, the interpolated level lies within 2 mV, and it is printed.
* Otherwise both ends of the bracket are printed as the gate's level, so
* that the row judges both, and the slew rates are read from both ends. A
* gate without a bracket has no level, and without a level for both gates
* nothing is printed.
*
* gmin is far below the pseudo-resistor's conductance, as in powerup.sp. A
* train whose gate is not at its forced level at 0 s, or whose hold has not
* let go, is left out. The SKY130 tolerances, reltol 1e-5 and vntol 1e-15,
* make the forced point fail at tt and ff_hot or the time step collapse on
* the input source, and the gates here conduct tens of nS, so the deck keeps
* the default reltol. The trains step by 5 ns at most. One corner takes
* about 150 s on one core of this machine.
* ----------------------------------------------------------------------------

.option gmin   = 1e-18
.option klu    itl1  = 500
.option vntol  = 1e-12  abstol = 1e-18

.csparam  vstep    = {vstep}

* g11 level in V, first a guess, and gate offsets in mV
.param    base     = 0.70
.param    offset9  = 0
.param    offset10 = 0

Vdd   vdd  0     {vdd}
Ibias vdd  ibias 5u
Vin   inp  0     pulse({vlow} {vlow + vstep} 1u 1n 1n {3u - 1n} 6u)
Cload out  0     {cload}

Xdut vdd 0 inp out out ibias ota_classab

.ic v(xdut.qfg9) = {base + 1m * offset9} v(xdut.qfg10) = {base + 1m * offset10}

.control
save v(out) v(vdd) v(xdut.qfg9) v(xdut.qfg10) v(xdut.g11) v(xdut.por)

* Settings and results live in the const plot, since each tran starts a new one
setplot const
let cycles     = 40
let period     = 6u
let window     = 0.1u
let tmax       = 5n
let tedge      = 0.5n
let resolution = 0.03
let tolerance  = 2
let reach      = 50
let first      = cycles / 2
let tstop      = 1u + cycles * period
let train      = 0
let count      = 4
let most       = 6

let start      = vector(most) * 0
let start[0]   = -30
let start[1]   = -10
let start[2]   = 10
let start[3]   = 30
let level9     = vector(most) * 0
let level10    = vector(most) * 0
let held9      = vector(most) * 0
let held10     = vector(most) * 0
let drift9     = vector(most) * 0
let drift10    = vector(most) * 0
let wish9      = 0
let wish10     = 0
let need9      = 0
let need10     = 0
let mode9      = 0
let mode10     = 0
let settled9   = 0
let settled10  = 0
let low9       = 0
let low10      = 0
let high9      = 0
let high10     = 0
let extended   = 0
let next_start = 0
let ends       = 1
let side       = 0
let offset     = 0
let lower      = 0
let upper      = 0
let lower9     = 0
let lower10    = 0
let upper9     = 0
let upper10    = 0
let placed     = 0
let base       = 0

* Level of g11 from forced points at the guess and then at the first reading
option reltol = 1e-3 vntol = 1e-6
foreach pass 1 2
  tran 1n 10n 0 1n
  let base = v(xdut.g11)[length(time) - 1]
  alterparam base = $&base
  reset
  option reltol = 1e-3 vntol = 1e-6
end

* Trains
while train < count
  let offset = start[train]
  alterparam offset9  = $&offset
  alterparam offset10 = $&offset
  reset
  tran $&tmax $&tstop 0 $&tmax

  foreach gate 9 10
    * Read against the start, so that meas keeps its seven digits for the change
    let error = (v(xdut.qfg{$gate}) - v(xdut.g11)) / 1m - offset
    let level = vector(cycles + 1)
    let k = 0
    while k <= cycles
      let tk = 1u + k * period - 1n
      let tw = tk - window
      meas tran level_k avg error from = $&tw to = $&tk
      let level[k] = level_k
      let k = k + 1
    end

    let forced   = abs(v(xdut.qfg{$gate})[0] - base - offset * 1m) lt 1e-5
    let released = v(xdut.por)[0] gt 0.9 * v(vdd)[0]
    let held{$gate}[train] = forced * released
    let late    = level[first, cycles]
    let index   = vector(cycles - first + 1) + first
    let centred = index - mean(index)
    let slope   = mean(centred * (late - mean(late))) / mean(centred ^ 2)
    let level{$gate}[train] = mean(late) + offset
    let drift{$gate}[train] = slope / 1m
    let shown_level = level{$gate}[train]
    let shown_drift = drift{$gate}[train]
    let shown_held  = held{$gate}[train]
    echo "train $&train qfg$gate: from $&offset mV (held $&shown_held), level $&shown_level mV, drift $&shown_drift uV per cycle"
  end
  let train = train + 1

  * Zero drift, and the bracket of trains beyond the floor
  if train >= count
    foreach gate 9 10
      let up_level   = -1e3
      let up_drift   = 0
      let down_level = 1e3
      let down_drift = 0
      let low_level  = -1e3
      let low_drift  = 0
      let high_level = 1e3
      let high_drift = 0
      let i = 0
      while i < train
        let l = level{$gate}[i]
        let d = drift{$gate}[i]
        let kept = held{$gate}[i]
        if kept > 0 and d > 0 and l > up_level
          let up_level = l
          let up_drift = d
        end
        if kept > 0 and d <= 0 and l < down_level
          let down_level = l
          let down_drift = d
        end
        if kept > 0 and d > resolution and l > low_level
          let low_level = l
          let low_drift = d
        end
        if kept > 0 and d < -resolution and l < high_level
          let high_level = l
          let high_drift = d
        end
        let i = i + 1
      end

      * Each gate's wish for the next start, and the side it lacks
      let wish = 1e3
      let mode = 0
      if up_level > -1e3 and down_level < 1e3
        let settled{$gate} = up_level + up_drift * (down_level - up_level) / (up_drift - down_drift)
        let wish = settled{$gate}
      end
      if low_level > -1e3 and high_level < 1e3 and low_level < high_level
        let across = (low_drift - high_drift) / (high_level - low_level)
        let low{$gate}  = low_level
        let high{$gate} = high_level
        let mode = 2
        if across * tolerance >= resolution
          let mode = 1
        end
      end
      let wish{$gate} = wish
      let mode{$gate} = mode
      let need{$gate} = (high_level ge 1e3) - (low_level le -1e3)
    end

    * Both gates start together, as on SKY130
    let next_start = 1e3
    if wish9 < 1e3 and wish10 < 1e3
      let next_start = (wish9 + wish10) / 2
    end
    if extended < 1 and need9 + need10 < 0
      let next_start = -reach
      let extended = 1
    end
    if extended < 1 and need9 + need10 > 0
      let next_start = reach
      let extended = 1
    end
    let repeated = abs(next_start - start[train - 1]) lt 0.01
    if train < most and next_start < 1e3 and repeated < 1
      let start[train] = next_start
      let count = train + 1
    end
  end
end

* Figures at the settled levels, or at both ends of each bracket
if mode9 * mode10 > 0
  let qfg_settled_mv = settled9
  if mode9 > 1
    let qfg_settled_mv = low9
    print qfg_settled_mv
    let qfg_settled_mv = high9
  end
  print qfg_settled_mv
  let qfg_settled_mv = settled10
  if mode10 > 1
    let qfg_settled_mv = low10
    print qfg_settled_mv
    let qfg_settled_mv = high10
  end
  print qfg_settled_mv

  * Slew periods from one offset for both gates, the mean of their levels or ends
  let lower9  = settled9
  let upper9  = settled9
  let lower10 = settled10
  let upper10 = settled10
  if mode9 > 1
    let lower9 = low9
    let upper9 = high9
    let ends   = 2
  end
  if mode10 > 1
    let lower10 = low10
    let upper10 = high10
    let ends    = 2
  end
  let lower = (lower9 + lower10) / 2
  let upper = (upper9 + upper10) / 2

  let side = 0
  while side < ends
    let offset = lower
    if side > 0
      let offset = upper
    end
    alterparam offset9  = $&offset
    alterparam offset10 = $&offset
    reset
    tran $&tedge 7u 0 $&tedge

    let forced   = abs(v(xdut.qfg9)[0] - base - offset * 1m) lt 1e-5
    let released = v(xdut.por)[0] gt 0.9 * v(vdd)[0]
    let placed   = forced * released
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
    if placed > 0
      print slew_rise_settled slew_fall_settled
    else
      echo "slew period from $&offset mV: the gates are not at their offset at 0 s, so no slew is printed"
    end
    let side = side + 1
  end
else
  echo "no level or bracket for qfg9 ($&mode9) or qfg10 ($&mode10), so no figure is printed"
end
.endc

.end

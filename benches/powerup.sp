* powerup.sp  quasi-floating gates and supply after a supply ramp from 0 V
* ----------------------------------------------------------------------------
* Every node starts at 0 V and vdd ramps to its level in tramp. The supply
* current is read 7 ms after the end of the ramp, and the gates of M9 and M10
* are read against M11's gate at the same time or 1 ms after the power-up
* hold lets go, whichever is later. gmin is set far below the conductance
* that the hold switch leaves, because the default of 1e-12 S across the
* drain junctions on each quasi-floating gate would tie it to M11's level and
* hide an error.
*
* The time step is capped at a twentieth of the ramp time, and at 5 us from
* a 100 us ramp on, which the hold's millisecond timing tolerates. Gear
* integration is used because the trapezoidal rule rings on ibias from the
* first step, where the ideal source lifts the node from 0 V, and the ringing
* stopped runs at the 10 us ramp with "timestep too small".
* ----------------------------------------------------------------------------

* vcm from the kit's levels file, benches/KIT/levels.sp
.option gmin = 1e-18 method = gear
.param  tramp = 1m

Vdd   vdd  0     pwl(0 0 {tramp} {vdd})
Ibias vdd  ibias 5u
Vin   inp  0     pwl(0 0 {tramp} {vcm})
Cload out  0     20p
Vhalf half 0     {vdd / 2}

* Ramp time as a node voltage for the control block
Vramp ramp_time 0 {tramp}

Xdut vdd 0 inp out out ibias ota_classab

.control
op
let ramp_end = v(ramp_time)
let supply_at = ramp_end + 7m
let stop_at = ramp_end + 10m
set ramp_end = $&ramp_end
set supply_at = $&supply_at

save v(xdut.qfg9) v(xdut.qfg10) v(xdut.g11) v(xdut.por) v(half) i(Vdd)
let step_max = ramp_end / 20
if step_max > 5u
  let step_max = 5u
end
tran 5u $&stop_at 0 $&step_max uic

* Release of the hold, where its switch gate last passes half the supply
meas tran t_release when v(xdut.por) = v(half) rise = last
let release_ms = t_release / 1e-3
print release_ms
let release_delay_ms = (t_release - $ramp_end) / 1e-3
print release_delay_ms

meas tran idd find i(Vdd) at = $supply_at
let supply_ua = abs(idd) / 1e-6
print supply_ua

let gates_at = t_release + 1m
if gates_at < $supply_at
  let gates_at = $supply_at
end
set gates_at = $&gates_at
meas tran qfg9_end  find v(xdut.qfg9)  at = $gates_at
meas tran qfg10_end find v(xdut.qfg10) at = $gates_at
meas tran g11_end   find v(xdut.g11)   at = $gates_at

let qfg_error_mv = (qfg9_end - g11_end) / 1e-3
print qfg_error_mv
let qfg_error_mv = (qfg10_end - g11_end) / 1e-3
print qfg_error_mv
.endc

.end

* powerup.sp  quasi-floating gates after a supply ramp from 0 V
* ----------------------------------------------------------------------------
* Every node starts at 0 V and vdd ramps to its level in 1 ms. The gates of
* M9 and M10 are read against M11's gate at 8 ms, after the power-up hold
* has let them go. gmin is set far below the conductance that the hold
* switch leaves, because the default of 1e-12 S across the drain junctions
* on each quasi-floating gate would tie it to M11's level and hide an error.
* ----------------------------------------------------------------------------

* vcm from the kit's levels file, benches/KIT/levels.sp
.option gmin = 1e-18

Vdd   vdd  0     pwl(0 0 1m {vdd})
Ibias vdd  ibias 5u
Vin   inp  0     pwl(0 0 1m {vcm})
Cload out  0     20p
Vhalf half 0     {vdd / 2}

Xdut vdd 0 inp out out ibias ota_classab

.control
tran 1u 8m 0 2u uic

meas tran qfg9_end  find v(xdut.qfg9)  at = 8m
meas tran qfg10_end find v(xdut.qfg10) at = 8m
meas tran g11_end   find v(xdut.g11)   at = 8m

let qfg_error_mv = (qfg9_end - g11_end) / 1e-3
print qfg_error_mv
let qfg_error_mv = (qfg10_end - g11_end) / 1e-3
print qfg_error_mv

* Release of the hold, where its switch gate passes half the supply
meas tran t_release when v(xdut.por) = v(half) rise = 1
let release_ms = t_release / 1e-3
print release_ms
.endc

.end

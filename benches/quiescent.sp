* quiescent.sp  supply current and quasi-floating gate levels
* ----------------------------------------------------------------------------
* The reference current is drawn from the same vdd source, so the current of
* Vdd counts it. Each quasi-floating gate is read against the gate of M11.
* ----------------------------------------------------------------------------

* vcm from the kit's levels file, benches/KIT/levels.sp

Vdd   vdd  0     {vdd}
Ibias vdd  ibias 5u
Vin   inp  0     {vcm}
Cload out  0     20p

Xdut vdd 0 inp out out ibias ota_classab

.control
op

let supply_ua = abs(i(Vdd)) / 1e-6
print supply_ua

let qfg_error_mv = (v(xdut.qfg9) - v(xdut.g11)) / 1e-3
print qfg_error_mv
let qfg_error_mv = (v(xdut.qfg10) - v(xdut.g11)) / 1e-3
print qfg_error_mv
.endc

.end

* offset.sp  input offset of the unity-gain buffer
* ----------------------------------------------------------------------------
* The offset is read as out minus inp at the middle of the step window.
* ----------------------------------------------------------------------------

* vcm from the kit's levels file, benches/KIT/levels.sp

Vdd   vdd  0     {vdd}
Ibias vdd  ibias 5u
Vin   inp  0     {vcm}
Cload out  0     20p

Xdut vdd 0 inp out out ibias ota_classab

.control
op
let offset_mv = (v(out) - v(inp)) / 1e-3
print offset_mv
.endc

.end

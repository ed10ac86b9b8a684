* transconductance.sp  open-loop transconductance and FVF factors
* ----------------------------------------------------------------------------
* The amplifier runs open, with out and inn tied to vcm by sources and an AC
* volt on inp alone. Each reading is taken at 100 kHz, above the
* pseudo-resistor corner at every corner and far below the GBW, where C_BAT
* passes the swing of g5 and g6 to the quasi-floating gates. gm_open is the
* current into the source on out, fvf_gain the share of the input that
* reaches s3 through the follower M3, and
* g6_gain the swing of g6 per volt of input.
* ----------------------------------------------------------------------------

* vcm from the kit's levels file, benches/KIT/levels.sp

Vdd   vdd  0     {vdd}
Ibias vdd  ibias 5u
Vinp  inp  0     {vcm} ac 1
Vinn  inn  0     {vcm}
Vout  out  0     {vcm}

Xdut vdd 0 inp inn out ibias ota_classab

.control
op
ac lin 1 100k 100k
let gm_open  = mag(i(Vout))
let fvf_gain = mag(v(xdut.s3))
let g6_gain  = mag(v(xdut.g6))
print gm_open fvf_gain g6_gain
.endc

.end

* loop.sp  loop gain of the unity-gain buffer by double injection
* ----------------------------------------------------------------------------
* Middlebrook's double injection breaks the feedback wire between out and
* inn. Run V drives the series source and run I the shunt source, and the two
* ratios combine into the return ratio. The DC gain is read at 1 uHz, below
* the pseudo-resistor corner at every corner, so that C_BAT is open at every
* corner alike.
*
* The input rests at vin, the kit's vcm unless a row sets it. The range rows
* put it at the end levels of the slew and settling steps.
* ----------------------------------------------------------------------------

* vcm from the kit's levels file, benches/KIT/levels.sp
.param vin = {vcm}

Vdd   vdd  0     {vdd}
Ibias vdd  ibias 5u
Vin   inp  0     {vin}
Cload out  0     {cload}

Xdut vdd 0 inp inn out ibias ota_classab

* Probe, inn side on the plus terminal
Vprobe inn out dc 0 ac 1
Iprobe 0   out dc 0 ac 0

.control
set filetype = ascii

* Run V
ac dec 20 1u 1g
let vleft  = v(out)
let vright = v(inn)

* Run I
alter Vprobe acmag = 0
alter Iprobe acmag = 1
ac dec 20 1u 1g
let iright = -i(Vprobe)
let ileft  = 1 - iright

let tv   = -ac1.vleft / ac1.vright
let ti   = ileft / iright
let loop = (tv * ti - 1) / (tv + ti + 2)

let gain_db  = vdb(loop)
let phase    = 180 / pi * cph(loop)
meas ac dc_gain_db find gain_db at = 1u
meas ac ugf when gain_db = 0 fall = 1
meas ac phase_ugf find phase at = ugf

let gbw_mhz          = ugf / 1e6
let phase_margin_deg = 180 + phase_ugf
print dc_gain_db gbw_mhz phase_margin_deg
.endc

.end

* noise.sp  input-referred noise of the unity-gain buffer
* ----------------------------------------------------------------------------
* ngspice refers the output noise to Vin through the closed-loop gain, which
* is near one at 1 MHz, below the unity loop-gain frequency. The one-point
* sweep puts 1 MHz on the grid, since meas does not read a noise plot.
* ----------------------------------------------------------------------------

* vcm from the kit's levels file, benches/KIT/levels.sp

Vdd   vdd  0     {vdd}
Ibias vdd  ibias 5u
Vin   inp  0     {vcm} ac 1
Cload out  0     {cload}

Xdut vdd 0 inp out out ibias ota_classab

.control
noise v(out) Vin lin 1 1meg 1meg
setplot noise1
let input_noise_nv = inoise_spectrum / 1e-9
print input_noise_nv
.endc

.end

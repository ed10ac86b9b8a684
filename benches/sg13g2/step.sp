* step.sp  large-signal step of the unity-gain buffer
* ----------------------------------------------------------------------------
* The input rests at vlow of levels.sp, steps up by vstep at 1 us and back
* down at 4 us.
* The 10 % and 90 % levels are taken from the settled output before each
* edge and the written step size, so an output that never gets to 90 % of
* the step prints a slew of 0. The settling band is 0.1 % of the step about
* the output at the end of each 3 us hold.
*
* The bias node g11 is the gate of a diode whose drain lies above the
* cascode M11C, a local loop that can ring on its own. Its peak-to-peak
* swing over the last microsecond of each hold shows such a ring, which the
* output alone hides.
*
* The device currents of the same step are read by currents.sp, since the
* extracted netlist renumbers the devices and its probes would void this run.
* ----------------------------------------------------------------------------

Vdd   vdd  0     {vdd}
Ibias vdd  ibias 5u
Vin   inp  0     pwl(0 {vlow} 1u {vlow} 1.001u {vlow + vstep} 4u {vlow + vstep} 4.001u {vlow} 7u {vlow})
Cload out  0     {cload}

* End point and step size as node voltages for the control block
Vlow  low  0     {vlow}
Vstep size 0     {vstep}

Xdut vdd 0 inp out out ibias ota_classab

.control
save v(out) v(inp) v(low) v(size) v(xdut.g11)
tran 0.5n 7u 0 0.5n

meas tran vlow_v  find v(low)  at = 0.5u
meas tran step_size find v(size) at = 0.5u
let band  = 1e-3 * step_size

* Settled levels at both step ends
meas tran out_low  find v(out) at = 0.999u
meas tran out_high find v(out) at = 3.999u
meas tran out_end  find v(out) at = 6.999u

* Rising edge
let rise_10 = out_low + 0.1 * step_size
let rise_90 = out_low + 0.9 * step_size
let slew_rise = 0
meas tran t_rise_10 when v(out) = rise_10 rise = 1 from = 1u to = 4u
meas tran t_rise_90 when v(out) = rise_90 rise = 1 from = 1u to = 4u
if t_rise_90 > 0
  let slew_rise = 0.8 * step_size / (t_rise_90 - t_rise_10) / 1e6
end
let rise_error = abs(v(out) - out_high)
meas tran t_rise_settled when rise_error = band cross = last from = 1u to = 3.99u
let settle_rise_ns = (t_rise_settled - 1u) / 1e-9

* Falling edge
let fall_10 = out_high - 0.1 * step_size
let fall_90 = out_high - 0.9 * step_size
let slew_fall = 0
meas tran t_fall_10 when v(out) = fall_10 fall = 1 from = 4u to = 7u
meas tran t_fall_90 when v(out) = fall_90 fall = 1 from = 4u to = 7u
if t_fall_90 > 0
  let slew_fall = 0.8 * step_size / (t_fall_90 - t_fall_10) / 1e6
end
let fall_error = abs(v(out) - out_end)
meas tran t_fall_settled when fall_error = band cross = last from = 4u to = 6.99u
let settle_fall_ns = (t_fall_settled - 4u) / 1e-9

* Ringing of the M11 loop
meas tran g11_high_max max v(xdut.g11) from = 3u to = 3.999u
meas tran g11_high_min min v(xdut.g11) from = 3u to = 3.999u
meas tran g11_low_max  max v(xdut.g11) from = 6u to = 6.999u
meas tran g11_low_min  min v(xdut.g11) from = 6u to = 6.999u
let bias_ripple_mv = (g11_high_max - g11_high_min) / 1m
print bias_ripple_mv
let bias_ripple_mv = (g11_low_max - g11_low_min) / 1m
print bias_ripple_mv

print slew_rise slew_fall settle_rise_ns settle_fall_ns
.endc

.end

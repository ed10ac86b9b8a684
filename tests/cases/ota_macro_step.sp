* ----------------------------------------------------------------------------
* ota_macro_step.sp  slew step for the OTA's behavioural model
* ----------------------------------------------------------------------------
* The step of benches/KIT/step.sp without its device probes, which the
* model does not have. The supply current is read at rest before the step.

.csparam vstep = {vstep}

Vdd   vdd  0     {vdd}
Ibias vdd  ibias 5u
Vin   inp  0     pwl(0 {vlow} 1u {vlow} 1.001u {vlow + vstep} 4u {vlow + vstep} 4.001u {vlow} 7u {vlow})
Cload out  0     {cload}

Xdut vdd 0 inp out out ibias ota_classab

.control
tran 0.5n 7u 0 0.5n

meas tran out_low  find v(out) at = 0.999u
meas tran out_high find v(out) at = 3.999u
meas tran supply   find i(Vdd) at = 0.5u
let rise_10 = out_low + 0.1 * vstep
let rise_90 = out_low + 0.9 * vstep
let fall_10 = out_high - 0.1 * vstep
let fall_90 = out_high - 0.9 * vstep
meas tran t_rise_10 when v(out) = rise_10 rise = 1 from = 1u to = 4u
meas tran t_rise_90 when v(out) = rise_90 rise = 1 from = 1u to = 4u
meas tran t_fall_10 when v(out) = fall_10 fall = 1 from = 4u to = 7u
meas tran t_fall_90 when v(out) = fall_90 fall = 1 from = 4u to = 7u

let slew_rise = 0.8 * vstep / (t_rise_90 - t_rise_10) / 1e6
let slew_fall = 0.8 * vstep / (t_fall_90 - t_fall_10) / 1e6
let supply_ua = -supply / 1e-6
print slew_rise slew_fall supply_ua
.endc

.end

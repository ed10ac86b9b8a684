* currents.sp  pair and branch currents at both ends of the step
* ----------------------------------------------------------------------------
* The step of step.sp, with the input pair M1 and M2 and the output sources
* M7 and M8 read by name at the end of each hold. The names hold on the
* schematic only, since extraction renumbers the devices.
* ----------------------------------------------------------------------------

Vdd   vdd  0     {vdd}
Ibias vdd  ibias 5u
Vin   inp  0     pwl(0 {vlow} 1u {vlow} 1.001u {vlow + vstep} 4u {vlow + vstep} 4.001u {vlow} 7u {vlow})
Cload out  0     {cload}

Xdut vdd 0 inp out out ibias ota_classab

.control
save v(out)
+ @m.xdut.xm1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xm2.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xm7.msky130_fd_pr__pfet_01v8[id] @m.xdut.xm8.msky130_fd_pr__pfet_01v8[id]
tran 0.5n 7u 0 0.5n

let i1    = @m.xdut.xm1.msky130_fd_pr__pfet_01v8_lvt[id]
let i2    = @m.xdut.xm2.msky130_fd_pr__pfet_01v8_lvt[id]
let i7    = abs(@m.xdut.xm7.msky130_fd_pr__pfet_01v8[id])
let i8    = abs(@m.xdut.xm8.msky130_fd_pr__pfet_01v8[id])

meas tran i1_low   find i1     at = 0.999u
meas tran i2_low   find i2     at = 0.999u
meas tran i1_high  find i1     at = 3.999u
meas tran i2_high  find i2     at = 3.999u
meas tran i7_low   find i7     at = 0.999u
meas tran i8_low   find i8     at = 0.999u
meas tran i7_high  find i7     at = 3.999u
meas tran i8_high  find i8     at = 3.999u

let pair_current_ua = i1_low / 1e-6
print pair_current_ua
let pair_current_ua = i2_low / 1e-6
print pair_current_ua
let pair_current_ua = i1_high / 1e-6
print pair_current_ua
let pair_current_ua = i2_high / 1e-6
print pair_current_ua
let branch_current_ua = i7_low / 1e-6
print branch_current_ua
let branch_current_ua = i8_low / 1e-6
print branch_current_ua
let branch_current_ua = i7_high / 1e-6
print branch_current_ua
let branch_current_ua = i8_high / 1e-6
print branch_current_ua
.endc

.end

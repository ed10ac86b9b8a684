* operating.sp  device operating points of the buffer for the sizing code
* ----------------------------------------------------------------------------
* The buffer sits at the middle of the step window. Each named device prints
* its drain current, small-signal figures and capacitances as DEVICE_FIGURE.
* A DC sweep of the input then finds the two FVF saturation bounds, where
* M5 and M3 of the inp side leave saturation.
* ----------------------------------------------------------------------------

* vcm from benches/sky130/levels.sp

Vdd   vdd  0     {vdd}
Ibias vdd  ibias 5u
Vin   inp  0     {vcm}
Cload out  0     20p

Xdut vdd 0 inp out out ibias ota_classab

.control
op

* Device figures, one loop for each model
foreach device m1 m2 m3 m4
  let id    = abs(@m.xdut.x{$device}.msky130_fd_pr__pfet_01v8_lvt[id])
  let gm    = @m.xdut.x{$device}.msky130_fd_pr__pfet_01v8_lvt[gm]
  let gmb   = @m.xdut.x{$device}.msky130_fd_pr__pfet_01v8_lvt[gmbs]
  let gds   = @m.xdut.x{$device}.msky130_fd_pr__pfet_01v8_lvt[gds]
  let cgs   = abs(@m.xdut.x{$device}.msky130_fd_pr__pfet_01v8_lvt[cgs])
  let cgg   = abs(@m.xdut.x{$device}.msky130_fd_pr__pfet_01v8_lvt[cgg])
  let vth   = abs(@m.xdut.x{$device}.msky130_fd_pr__pfet_01v8_lvt[vth])
  let vdsat = abs(@m.xdut.x{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let vgs   = abs(@m.xdut.x{$device}.msky130_fd_pr__pfet_01v8_lvt[vgs])
  let vds   = abs(@m.xdut.x{$device}.msky130_fd_pr__pfet_01v8_lvt[vds])
  echo "{$device}_id = $&id"
  echo "{$device}_gm = $&gm"
  echo "{$device}_gmb = $&gmb"
  echo "{$device}_gds = $&gds"
  echo "{$device}_cgs = $&cgs"
  echo "{$device}_cgg = $&cgg"
  echo "{$device}_vth = $&vth"
  echo "{$device}_vdsat = $&vdsat"
  echo "{$device}_vgs = $&vgs"
  echo "{$device}_vds = $&vds"
end
foreach device m5 m6
  let id    = abs(@m.xdut.x{$device}.msky130_fd_pr__pfet_01v8_hvt[id])
  let gm    = @m.xdut.x{$device}.msky130_fd_pr__pfet_01v8_hvt[gm]
  let gmb   = @m.xdut.x{$device}.msky130_fd_pr__pfet_01v8_hvt[gmbs]
  let gds   = @m.xdut.x{$device}.msky130_fd_pr__pfet_01v8_hvt[gds]
  let cgs   = abs(@m.xdut.x{$device}.msky130_fd_pr__pfet_01v8_hvt[cgs])
  let cgg   = abs(@m.xdut.x{$device}.msky130_fd_pr__pfet_01v8_hvt[cgg])
  let vth   = abs(@m.xdut.x{$device}.msky130_fd_pr__pfet_01v8_hvt[vth])
  let vdsat = abs(@m.xdut.x{$device}.msky130_fd_pr__pfet_01v8_hvt[vdsat])
  let vgs   = abs(@m.xdut.x{$device}.msky130_fd_pr__pfet_01v8_hvt[vgs])
  let vds   = abs(@m.xdut.x{$device}.msky130_fd_pr__pfet_01v8_hvt[vds])
  echo "{$device}_id = $&id"
  echo "{$device}_gm = $&gm"
  echo "{$device}_gmb = $&gmb"
  echo "{$device}_gds = $&gds"
  echo "{$device}_cgs = $&cgs"
  echo "{$device}_cgg = $&cgg"
  echo "{$device}_vth = $&vth"
  echo "{$device}_vdsat = $&vdsat"
  echo "{$device}_vgs = $&vgs"
  echo "{$device}_vds = $&vds"
end
foreach device m9 m10 m11 m9c m10c mf3
  let id    = abs(@m.xdut.x{$device}.msky130_fd_pr__nfet_01v8[id])
  let gm    = @m.xdut.x{$device}.msky130_fd_pr__nfet_01v8[gm]
  let gmb   = @m.xdut.x{$device}.msky130_fd_pr__nfet_01v8[gmbs]
  let gds   = @m.xdut.x{$device}.msky130_fd_pr__nfet_01v8[gds]
  let cgs   = abs(@m.xdut.x{$device}.msky130_fd_pr__nfet_01v8[cgs])
  let cgg   = abs(@m.xdut.x{$device}.msky130_fd_pr__nfet_01v8[cgg])
  let vth   = abs(@m.xdut.x{$device}.msky130_fd_pr__nfet_01v8[vth])
  let vdsat = abs(@m.xdut.x{$device}.msky130_fd_pr__nfet_01v8[vdsat])
  let vgs   = abs(@m.xdut.x{$device}.msky130_fd_pr__nfet_01v8[vgs])
  let vds   = abs(@m.xdut.x{$device}.msky130_fd_pr__nfet_01v8[vds])
  echo "{$device}_id = $&id"
  echo "{$device}_gm = $&gm"
  echo "{$device}_gmb = $&gmb"
  echo "{$device}_gds = $&gds"
  echo "{$device}_cgs = $&cgs"
  echo "{$device}_cgg = $&cgg"
  echo "{$device}_vth = $&vth"
  echo "{$device}_vdsat = $&vdsat"
  echo "{$device}_vgs = $&vgs"
  echo "{$device}_vds = $&vds"
end
foreach device m7 m8 m7c m8c
  let id    = abs(@m.xdut.x{$device}.msky130_fd_pr__pfet_01v8[id])
  let gm    = @m.xdut.x{$device}.msky130_fd_pr__pfet_01v8[gm]
  let gmb   = @m.xdut.x{$device}.msky130_fd_pr__pfet_01v8[gmbs]
  let gds   = @m.xdut.x{$device}.msky130_fd_pr__pfet_01v8[gds]
  let cgs   = abs(@m.xdut.x{$device}.msky130_fd_pr__pfet_01v8[cgs])
  let cgg   = abs(@m.xdut.x{$device}.msky130_fd_pr__pfet_01v8[cgg])
  let vth   = abs(@m.xdut.x{$device}.msky130_fd_pr__pfet_01v8[vth])
  let vdsat = abs(@m.xdut.x{$device}.msky130_fd_pr__pfet_01v8[vdsat])
  let vgs   = abs(@m.xdut.x{$device}.msky130_fd_pr__pfet_01v8[vgs])
  let vds   = abs(@m.xdut.x{$device}.msky130_fd_pr__pfet_01v8[vds])
  echo "{$device}_id = $&id"
  echo "{$device}_gm = $&gm"
  echo "{$device}_gmb = $&gmb"
  echo "{$device}_gds = $&gds"
  echo "{$device}_cgs = $&cgs"
  echo "{$device}_cgg = $&cgg"
  echo "{$device}_vth = $&vth"
  echo "{$device}_vdsat = $&vdsat"
  echo "{$device}_vgs = $&vgs"
  echo "{$device}_vds = $&vds"
end

* Pseudo-resistor pair of the M9 side in series at V_DS = 0
let gds_a = @m.xdut.xmr1a.msky130_fd_pr__pfet_01v8[gds]
let gds_b = @m.xdut.xmr1b.msky130_fd_pr__pfet_01v8[gds]
let pseudo_g = gds_a * gds_b / (gds_a + gds_b)
print pseudo_g

* Batteries, supply and nodes
let cbat1 = @c.xdut.xcbat1.c1[capacitance]
let cbat2 = @c.xdut.xcbat2.c1[capacitance]
let supply_ua = abs(i(Vdd)) / 1e-6
print cbat1 cbat2 supply_ua
let v_g5  = v(xdut.g5)
let v_g6  = v(xdut.g6)
let v_s3  = v(xdut.s3)
let v_g11 = v(xdut.g11)
let v_out = v(out)
let v_f1  = v(xdut.f1)
let v_f2  = v(xdut.f2)
print v_g5 v_g6 v_s3 v_g11 v_out v_f1 v_f2

* FVF saturation bounds of the inp side
save all @m.xdut.xm5.msky130_fd_pr__pfet_01v8_hvt[vds] @m.xdut.xm5.msky130_fd_pr__pfet_01v8_hvt[vdsat]
+ @m.xdut.xm3.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
dc Vin -1 1.8 0.002
let margin5 = abs(@m.xdut.xm5.msky130_fd_pr__pfet_01v8_hvt[vds]) - abs(@m.xdut.xm5.msky130_fd_pr__pfet_01v8_hvt[vdsat])
let margin3 = abs(@m.xdut.xm3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas dc window_ceiling_v when margin5 = 0 fall = 1
meas dc window_floor_v   when margin3 = 0 rise = 1
.endc

.end

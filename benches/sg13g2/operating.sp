* operating.sp  device operating points of the buffer for the sizing code
* ----------------------------------------------------------------------------
* The buffer sits at the middle of the step window. Each named device prints
* its drain current, small-signal figures and capacitances as DEVICE_FIGURE.
* A DC sweep of the input then finds the two FVF saturation bounds, where
* M5 and M3 of the inp side leave saturation.
* ----------------------------------------------------------------------------

* vcm from benches/sg13g2/levels.sp

Vdd   vdd  0     {vdd}
Ibias vdd  ibias 5u
Vin   inp  0     {vcm}
Cload out  0     20p

Xdut vdd 0 inp out out ibias ota_classab

.control
op

* Device figures, one loop for each model
foreach device m1 m2 m3 m4 mr1a mr1b
  let id    = abs(@n.xdut.x{$device}.nsg13_lv_pmos[ids])
  let gm    = @n.xdut.x{$device}.nsg13_lv_pmos[gm]
  let gmb   = @n.xdut.x{$device}.nsg13_lv_pmos[gmb]
  let gds   = @n.xdut.x{$device}.nsg13_lv_pmos[gds]
  let cgs   = abs(@n.xdut.x{$device}.nsg13_lv_pmos[cgs])
  let cgg   = abs(@n.xdut.x{$device}.nsg13_lv_pmos[cgg])
  let vth   = abs(@n.xdut.x{$device}.nsg13_lv_pmos[vth])
  let vdsat = abs(@n.xdut.x{$device}.nsg13_lv_pmos[vdss])
  let vgs   = abs(@n.xdut.x{$device}.nsg13_lv_pmos[vgs])
  let vds   = abs(@n.xdut.x{$device}.nsg13_lv_pmos[vds])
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
  let id    = abs(@n.xdut.x{$device}.nsg13_hv_pmos[ids])
  let gm    = @n.xdut.x{$device}.nsg13_hv_pmos[gm]
  let gmb   = @n.xdut.x{$device}.nsg13_hv_pmos[gmb]
  let gds   = @n.xdut.x{$device}.nsg13_hv_pmos[gds]
  let cgs   = abs(@n.xdut.x{$device}.nsg13_hv_pmos[cgs])
  let cgg   = abs(@n.xdut.x{$device}.nsg13_hv_pmos[cgg])
  let vth   = abs(@n.xdut.x{$device}.nsg13_hv_pmos[vth])
  let vdsat = abs(@n.xdut.x{$device}.nsg13_hv_pmos[vdss])
  let vgs   = abs(@n.xdut.x{$device}.nsg13_hv_pmos[vgs])
  let vds   = abs(@n.xdut.x{$device}.nsg13_hv_pmos[vds])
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
foreach device m9 m10 m11 m9c m10c
  let id    = abs(@n.xdut.x{$device}.nsg13_hv_nmos[ids])
  let gm    = @n.xdut.x{$device}.nsg13_hv_nmos[gm]
  let gmb   = @n.xdut.x{$device}.nsg13_hv_nmos[gmb]
  let gds   = @n.xdut.x{$device}.nsg13_hv_nmos[gds]
  let cgs   = abs(@n.xdut.x{$device}.nsg13_hv_nmos[cgs])
  let cgg   = abs(@n.xdut.x{$device}.nsg13_hv_nmos[cgg])
  let vth   = abs(@n.xdut.x{$device}.nsg13_hv_nmos[vth])
  let vdsat = abs(@n.xdut.x{$device}.nsg13_hv_nmos[vdss])
  let vgs   = abs(@n.xdut.x{$device}.nsg13_hv_nmos[vgs])
  let vds   = abs(@n.xdut.x{$device}.nsg13_hv_nmos[vds])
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
foreach device mf3
  let id    = abs(@n.xdut.x{$device}.nsg13_lv_nmos[ids])
  let gm    = @n.xdut.x{$device}.nsg13_lv_nmos[gm]
  let gmb   = @n.xdut.x{$device}.nsg13_lv_nmos[gmb]
  let gds   = @n.xdut.x{$device}.nsg13_lv_nmos[gds]
  let cgs   = abs(@n.xdut.x{$device}.nsg13_lv_nmos[cgs])
  let cgg   = abs(@n.xdut.x{$device}.nsg13_lv_nmos[cgg])
  let vth   = abs(@n.xdut.x{$device}.nsg13_lv_nmos[vth])
  let vdsat = abs(@n.xdut.x{$device}.nsg13_lv_nmos[vdss])
  let vgs   = abs(@n.xdut.x{$device}.nsg13_lv_nmos[vgs])
  let vds   = abs(@n.xdut.x{$device}.nsg13_lv_nmos[vds])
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
  let id    = abs(@n.xdut.x{$device}.nsg13_lv_pmos[ids])
  let gm    = @n.xdut.x{$device}.nsg13_lv_pmos[gm]
  let gmb   = @n.xdut.x{$device}.nsg13_lv_pmos[gmb]
  let gds   = @n.xdut.x{$device}.nsg13_lv_pmos[gds]
  let cgs   = abs(@n.xdut.x{$device}.nsg13_lv_pmos[cgs])
  let cgg   = abs(@n.xdut.x{$device}.nsg13_lv_pmos[cgg])
  let vth   = abs(@n.xdut.x{$device}.nsg13_lv_pmos[vth])
  let vdsat = abs(@n.xdut.x{$device}.nsg13_lv_pmos[vdss])
  let vgs   = abs(@n.xdut.x{$device}.nsg13_lv_pmos[vgs])
  let vds   = abs(@n.xdut.x{$device}.nsg13_lv_pmos[vds])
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

* Pseudo-resistor pair in series at V_DS = 0
let gds_a = @n.xdut.xmr1a.nsg13_lv_pmos[gds]
let gds_b = @n.xdut.xmr1b.nsg13_lv_pmos[gds]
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
save all @n.xdut.xm5.nsg13_hv_pmos[vds] @n.xdut.xm5.nsg13_hv_pmos[vdss]
+ @n.xdut.xm3.nsg13_lv_pmos[vds] @n.xdut.xm3.nsg13_lv_pmos[vdss]
dc Vin -1 1.2 0.002
let margin5 = abs(@n.xdut.xm5.nsg13_hv_pmos[vds]) - abs(@n.xdut.xm5.nsg13_hv_pmos[vdss])
let margin3 = abs(@n.xdut.xm3.nsg13_lv_pmos[vds]) - abs(@n.xdut.xm3.nsg13_lv_pmos[vdss])
meas dc window_ceiling_v when margin5 = 0 fall = 1
meas dc window_floor_v   when margin3 = 0 rise = 1
.endc

.end

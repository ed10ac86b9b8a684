* rejection.sp  common-mode and supply rejection at DC
* ----------------------------------------------------------------------------
* The buffer stays closed at DC. Each run moves one thing by an AC volt, the
* common mode of both inputs or one supply, and the output then reads the
* input-referred error, 1/CMRR or 1/PSRR, divided by one plus the loop gain
* in the numerator and denominator alike. Each is read at 1 uHz, below the
* pseudo-resistor corner at every corner, as the loop bench reads its gain.
* ----------------------------------------------------------------------------

* vcm from the kit's levels file, benches/KIT/levels.sp

Vdd   vdd  0     {vdd} ac 0
Vss   vss  0     0     ac 0
Ibias vdd  ibias 5u
Vin   inp  0     {vcm} ac 0
Cload out  0     20p

* Feedback with the common mode added on inn
Ecm   inn  cm    out   0 1
Vcm   cm   0     0     ac 0

Xdut vdd vss inp inn out ibias ota_classab

.control
* Common mode on both inputs
alter Vin acmag = 1
alter Vcm acmag = 1
ac dec 10 1u 10u
meas ac out_cm find vdb(out) at = 1u
let cmrr_db = -out_cm
print cmrr_db

* Positive supply
alter Vin acmag = 0
alter Vcm acmag = 0
alter Vdd acmag = 1
ac dec 10 1u 10u
meas ac out_vdd find vdb(out) at = 1u
let psrr_vdd_db = -out_vdd
print psrr_vdd_db

* Negative supply
alter Vdd acmag = 0
alter Vss acmag = 1
ac dec 10 1u 10u
meas ac out_vss find vdb(out) at = 1u
let psrr_vss_db = -out_vss
print psrr_vss_db
.endc

.end

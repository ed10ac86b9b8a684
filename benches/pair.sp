* pair.sp  input offset of the interdigitated PMOS pair
* ----------------------------------------------------------------------------
* The pair takes a 10 uA tail from vdd and its drains are held at 0 V
* through current probes. A high-gain loop moves gb until both drains carry
* the same current, so gb less ga is the offset referred to the input.
* ----------------------------------------------------------------------------

.param itail = 10u
.param vcm   = {vdd / 3}
.param gain  = 1e9
Vdd vdd 0 {vdd}

Xpa da db ga gb s vdd pair_p_abba
It  vdd s {itail}
Vga ga 0 {vcm}
Vda da 0 0
Vdb db 0 0

* More current in A asks for a lower gate on B
Bgb gb 0 V = {vcm} - {gain} * (i(Vda) - i(Vdb))

.control
op
let offset = 1000 * (v(gb) - v(ga))
echo "offset_mv = $&offset"
.endc
.end

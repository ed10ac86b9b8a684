* capacitor.sp  capacitance ratio of the C_BAT pair mim_cbat
* ----------------------------------------------------------------------------
* Each capacitor's top plate is driven in turn by a 1 V AC source while every
* other port sits at 0 V, and the current into its bottom plate gives its
* capacitance, wiring in parallel included. The two runs share one sample.
* ----------------------------------------------------------------------------

Xcb ta tb ba bb 0 mim_cbat
Vta ta 0 dc 0 ac 1
Vtb tb 0 dc 0 ac 0
Vba ba 0 0
Vbb bb 0 0

.control
ac lin 1 1meg 1meg
let ca = abs(imag(i(vba))) / (2 * pi * 1e6)
set ca = "$&ca"

alter @vta[acmag] = 0
alter @vtb[acmag] = 1
ac lin 1 1meg 1meg
let cb = abs(imag(i(vbb))) / (2 * pi * 1e6)

let error = 100 * ($ca / cb - 1)
let ca_ff = 1e15 * $ca
let cb_ff = 1e15 * cb
echo "c_a_ff = $&ca_ff"
echo "c_b_ff = $&cb_ff"
echo "ratio_error_pct = $&error"
.endc
.end

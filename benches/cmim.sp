* cmim_array: each capacitor from its transcapacitance at 1 MHz, per unit against the reference's
X1 tref bref tvbe bvbe tdvbe bdvbe tint bint 0 cmim_array

* bottom plates driven, one at a time, by the AC magnitude that the control block sets
Vbref bref 0 dc 0 ac 0
Vbvbe bvbe 0 dc 0 ac 0
Vbdvbe bdvbe 0 dc 0 ac 0
Vbint bint 0 dc 0 ac 0

* top plates held at ground, sensing the current
Vtref tref 0 0
Vtvbe tvbe 0 0
Vtdvbe tdvbe 0 0
Vtint tint 0 0

.control
setplot const
let frequency = 1e6
let omega = 2 * pi * frequency

* let writes into another plot only a vector that is already there
let cref_pf = 0
let cvbe_pf = 0
let cdvbe_pf = 0
let cint_pf = 0

* Only the driven plate moves, so each top plate's current holds the capacitance to its own
* bottom plate and none of the couplings to the other plates or to VSS.
alter @vbref[acmag] = 1
ac lin 1 $&const.frequency $&const.frequency
let const.cref_pf = 1e12 * imag(i(vtref)) / const.omega
alter @vbref[acmag] = 0

alter @vbvbe[acmag] = 1
ac lin 1 $&const.frequency $&const.frequency
let const.cvbe_pf = 1e12 * imag(i(vtvbe)) / const.omega
alter @vbvbe[acmag] = 0

alter @vbdvbe[acmag] = 1
ac lin 1 $&const.frequency $&const.frequency
let const.cdvbe_pf = 1e12 * imag(i(vtdvbe)) / const.omega
alter @vbdvbe[acmag] = 0

alter @vbint[acmag] = 1
ac lin 1 $&const.frequency $&const.frequency
let const.cint_pf = 1e12 * imag(i(vtint)) / const.omega
alter @vbint[acmag] = 0

setplot const
let unit_ref = cref_pf / 8
let vbe_error_pct = 100 * (cvbe_pf / 1 / unit_ref - 1)
let dvbe_error_pct = 100 * (cdvbe_pf / 8 / unit_ref - 1)
let int_error_pct = 100 * (cint_pf / 8 / unit_ref - 1)

* the error of largest size, with its sign
let ratio_error_pct = vbe_error_pct
if abs(dvbe_error_pct) > abs(ratio_error_pct)
  let ratio_error_pct = dvbe_error_pct
end
if abs(int_error_pct) > abs(ratio_error_pct)
  let ratio_error_pct = int_error_pct
end
print cref_pf cvbe_pf cdvbe_pf cint_pf vbe_error_pct dvbe_error_pct int_error_pct ratio_error_pct
.endc

.end

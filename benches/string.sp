* rppd_string: (R2+R3+R4)/R3 from the DC current, less the drawn ratio of 60 to 4 units
X1 p a b n 0 rppd_string

* the front end's VPTAT at 27 C, gain 15 times 77.4 mV of dVBE at r = 20
Vp p 0 1.16
Vn n 0 0

.control
op
let string_ua = 1e6 * i(Vn)
let r3_kohm = (v(a) - v(b)) / i(Vn) / 1e3
let total_kohm = (v(p) - v(n)) / i(Vn) / 1e3
let ratio = total_kohm / r3_kohm
let ratio_error_pct = 100 * (ratio / 15 - 1)
print string_ua r3_kohm total_kohm ratio ratio_error_pct
.endc

.end

* npn13G2 unit at 125 C: collector leakage at 1 V against the array's unit currents, and its share of delta VBE
.lib cornerHBT.lib hbt_typ
.temp 125
.param unit1 = 7.8125n
.param unit2 = 437.5n

* leakage, base on the emitter
XL cl bl 0 sl npn13G2 Nx=1
Vcl cl 0 1
Vbl bl 0 0
Vsl sl 0 0

* Q1 and Q2 units at their pin currents, as in the array bench
XU1 cu1 u1 0 0 npn13G2 Nx=1
XU2 cu2 u2 0 0 npn13G2 Nx=1
Vcu1 cu1 0 1
Vcu2 cu2 0 1
Vbu1 bu1 u1 0
Vbu2 bu2 u2 0
Ibu1 0 bu1 {unit1}
Ibu2 0 bu2 {unit2}
BU1 bu1 0 i = -i(Vcu1) - {unit1} * tanh(i(Vbu1) / {unit1})
BU2 bu2 0 i = -i(Vcu2) - {unit2} * tanh(i(Vbu2) / {unit2})

* the same units with the leakage of XL added to the pin current, so the unit itself carries the design current
XK1 ck1 k1 0 0 npn13G2 Nx=1
XK2 ck2 k2 0 0 npn13G2 Nx=1
Vck1 ck1 0 1
Vck2 ck2 0 1
Vbk1 bk1 k1 0
Vbk2 bk2 k2 0
Ibk1 0 bk1 {unit1}
Ibk2 0 bk2 {unit2}
BK1 bk1 0 i = -i(Vck1) + i(Vcl) - {unit1} * tanh(i(Vbk1) / {unit1})
BK2 bk2 0 i = -i(Vck2) + i(Vcl) - {unit2} * tanh(i(Vbk2) / {unit2})

.control
op
let leakage_pa = -1e12 * i(Vcl)
let leakage_base_pa = 1e12 * i(Vbl)
let leakage_substrate_pa = 1e12 * i(Vsl)
let leakage_q1_pct = 100 * leakage_pa * 1e-12 / 7.8125e-9
let leakage_q2_pct = 100 * leakage_pa * 1e-12 / 437.5e-9
let dvbe_mv = 1000 * (v(bu2) - v(bu1))
let dvbe_leak_free_mv = 1000 * (v(bk2) - v(bk1))
let leakage_share_uv = 1e3 * (dvbe_mv - dvbe_leak_free_mv)
let leakage_share_pct = 100 * (dvbe_mv - dvbe_leak_free_mv) / dvbe_leak_free_mv
let pin_q1_na = -1e9 * i(Vck1)
let vbe1_v = v(bu1)
let vbe2_v = v(bu2)
print leakage_pa leakage_base_pa leakage_substrate_pa leakage_q1_pct leakage_q2_pct
print dvbe_mv dvbe_leak_free_mv leakage_share_uv leakage_share_pct pin_q1_na vbe1_v vbe2_v
.endc

.end

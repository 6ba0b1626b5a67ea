* pmos_mirror: output over reference less the drawn ratio of 10, 2 uA a unit, DOUT at the reference's drain voltage
X1 dref dout dref vdd pmos_mirror

Vdd vdd 0 {vdd}

* reference drawn to ground, sensed at the pin
Vref dref ref 0
Iref ref 0 2u

* output held at the reference's drain voltage
Eout copy 0 dref 0 1
Vout dout copy 0

.control
op
let iref_ua = 1e6 * i(Vref)
let iout_ua = 1e6 * i(Vout)
let vsg_v = v(vdd) - v(dref)
let ratio_error_pct = 100 * (i(Vout) / i(Vref) / 10 - 1)
print iref_ua iout_ua vsg_v ratio_error_pct
.endc

.end

* nmos_mirror: output over reference less the drawn ratio of 10, 2 uA a unit, DOUT at the reference's drain voltage
X1 dref dout dref 0 nmos_mirror

Vdd vdd 0 {vdd}

* reference fed from the rail, sensed at the pin
Iref vdd ref 2u
Vref ref dref 0

* output held at the reference's drain voltage
Eout copy 0 dref 0 1
Vout copy dout 0

.control
op
let iref_ua = 1e6 * i(Vref)
let iout_ua = 1e6 * i(Vout)
let vdref_v = v(dref)
let ratio_error_pct = 100 * (i(Vout) / i(Vref) / 10 - 1)
print iref_ua iout_ua vdref_v ratio_error_pct
.endc

.end

* hbt_pair: delta VBE at 1 uA in each collector and 1 V from collector to emitter
X1 c1 c2 b1 b2 0 0 hbt_pair

* collector currents
I1 0 c1 1u
I2 0 c2 1u

* base drive holds each collector at 1 V
* The shorted dummies need gmin stepping for the first point, which a high-gain loop does not survive,
* so the gain is raised from 10 to 1e5 in a dc sweep and the last point is read. The tanh keeps the
* drive between 0 and 1 V in the early iterations.
Vref ref 0 1
Vgain gain 0 1
B1 b1 0 v = 0.5 + 0.5 * tanh(pwr(10, v(gain)) * (v(c1) - v(ref)))
B2 b2 0 v = 0.5 + 0.5 * tanh(pwr(10, v(gain)) * (v(c2) - v(ref)))

.control
dc Vgain 1 5 0.25
let last = length(v(b1)) - 1
let dvbe_mv = 1000 * (v(b2)[last] - v(b1)[last])
let vce1_v = v(c1)[last]
let vce2_v = v(c2)[last]
print dvbe_mv vce1_v vce2_v
.endc

.end

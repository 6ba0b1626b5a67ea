* hbt_pair: delta VBE at 1 uA in each collector and 1 V from collector to emitter
X1 c1 c2 q1 q2 0 0 hbt_pair

* collectors held at 1 V
Vc1 c1 0 1
Vc2 c2 0 1

* base current sense
Vb1 b1 q1 0
Vb2 b2 q2 0

* collector current servo
* Each base node balances 1 uA against the collector current, and the base current is handed back,
* so the loop settles at exactly 1 uA and the node sees the device's own gm, as a diode would. The
* handback is capped near 1 uA, because an uncapped one also balances a saturated state with tens of
* mA in the base, and the solver can wander into it.
Ib1 0 b1 1u
Ib2 0 b2 1u
B1 b1 0 i = -i(Vc1) - 1u * tanh(i(Vb1) / 1u)
B2 b2 0 i = -i(Vc2) - 1u * tanh(i(Vb2) / 1u)

.control
* The dummies, every terminal on VSS, fail the first Newton solve, so every run goes on to gmin
* stepping, and their self-heating node goes NaN in that solve ("The temperature limiting function
* received NaN"). ngspice sets the node to zero and prints the message once. The dummies carry no
* current, so the message does not touch the figure.
op
let dvbe_mv = 1000 * (v(b2) - v(b1))
let vce1_v = v(c1)
let vce2_v = v(c2)
let ic1_ua = -1e6 * i(Vc1)
let ic2_ua = -1e6 * i(Vc2)
print dvbe_mv vce1_v vce2_v ic1_ua ic2_ua
.endc

.end

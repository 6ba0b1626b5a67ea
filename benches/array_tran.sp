* hbt_array run time: 2 ms transient of the extracted array, diode-connected, IC1 and IC2 stepped on at 0+
.lib cornerHBT.lib hbt_typ
.temp 27
.include build/extracted/hbt_array.spice

* Each base is on its own collector, as in the study's run-time table. The array bench's servo is not used,
* because its hand-back leaves the base nodes with negative capacitance in a transient, and at zero current
* it also balances a state with the bases tens of volts below ground.
X1 d1 d2 d1 d2 0 0 hbt_array

* 3 uA and 42 uA, ramped from 0 in 1 us
I1 0 d1 pulse(0 3u 0 1u)
I2 0 d2 pulse(0 42u 0 1u)

.control
tran 1u 2m
let last = length(time) - 1
let dvbe_mv = 1000 * (v(d2)[last] - v(d1)[last])
let points = length(time)
print dvbe_mv points
rusage time trantime
.endc

.end

* hbt_array: delta VBE at IC1 = 3 uA and IC2 = 42 uA against one Q1 unit and one Q2 unit of the card
.param ic1 = 3u
.param ic2 = 42u
.param unit1 = 7.8125n
.param unit2 = 437.5n

* VBE of a Q1 unit is 0.66 V at -40 C, 0.54 V at 27 C and 0.35 V at 125 C, and that of a Q2 unit 0.64 V at
* 27 C, so both lie below the 0.65 V from which the card states it was fitted at 27 C and above.
X1 c1 c2 q1 q2 0 0 hbt_array

* collectors held at 1 V
Vc1 c1 0 1
Vc2 c2 0 1

* base current sense
Vb1 b1 q1 0
Vb2 b2 q2 0

* collector current servo, as in the pair bench, each hand-back capped at its own branch current
Ib1 0 b1 {ic1}
Ib2 0 b2 {ic2}
B1 b1 0 i = -i(Vc1) - {ic1} * tanh(i(Vb1) / {ic1})
B2 b2 0 i = -i(Vc2) - {ic2} * tanh(i(Vb2) / {ic2})

* reference units at the array's unit currents
* mm_ok=0 holds them at the card's nominal values under mismatch, so a sample measures the array alone.
* The kit's plain sections do not declare mm_ok, and ngspice takes an unknown instance parameter silently.
* In about one sample in twenty the 7.8 nA unit settles up to 0.1 mV off its own value. Tighter tolerances
* cure that but leave some samples of the default draw unsolved, so they are not set here.
XU1 cu1 u1 0 0 npn13G2 Nx=1 mm_ok=0
XU2 cu2 u2 0 0 npn13G2 Nx=1 mm_ok=0
Vcu1 cu1 0 1
Vcu2 cu2 0 1
Vbu1 bu1 u1 0
Vbu2 bu2 u2 0
Ibu1 0 bu1 {unit1}
Ibu2 0 bu2 {unit2}
BU1 bu1 0 i = -i(Vcu1) - {unit1} * tanh(i(Vbu1) / {unit1})
BU2 bu2 0 i = -i(Vcu2) - {unit2} * tanh(i(Vbu2) / {unit2})

.control
* the array's own slope at 27 C, and its error there in kelvin
dc temp 26 28 1
let array = v(b2) - v(b1)
let unit = v(bu2) - v(bu1)
let slope_mv_per_k = 1000 * (array[2] - array[0]) / 2
let error_k = 1000 * (array[1] - unit[1]) / slope_mv_per_k
let array_dvbe_27_mv = 1000 * array[1]
let unit_dvbe_27_mv = 1000 * unit[1]
print error_k slope_mv_per_k array_dvbe_27_mv unit_dvbe_27_mv

* at the run's temperature
* Above about 90 C a solve from zero loses the units' self-heating nodes (NaN) and gmin stepping does not
* recover in minutes, so the solve starts at 27 C (26 C for a run at 27 C, since a sweep of one point
* returns scalars) and takes one step to the run's temperature.
let start = 27
if $temp = 27
  let start = 26
end
let step = $temp - start
dc temp $&start $temp $&step
let last = length(v(b1)) - 1
let array_dvbe_mv = 1000 * (v(b2)[last] - v(b1)[last])
let unit_dvbe_mv = 1000 * (v(bu2)[last] - v(bu1)[last])
let dvbe_error_pct = 100 * (array_dvbe_mv - unit_dvbe_mv) / unit_dvbe_mv
let vbe1_v = v(b1)[last]
let vbe2_v = v(b2)[last]
let unit_vbe1_v = v(bu1)[last]
let unit_vbe2_v = v(bu2)[last]
let vce1_v = v(c1)[last]
let vce2_v = v(c2)[last]
let ic1_ua = -1e6 * i(Vc1)[last]
let ic2_ua = -1e6 * i(Vc2)[last]
let unit_ic1_na = -1e9 * i(Vcu1)[last]
let unit_ic2_na = -1e9 * i(Vcu2)[last]
print dvbe_error_pct array_dvbe_mv unit_dvbe_mv vbe1_v vbe2_v unit_vbe1_v unit_vbe2_v
print vce1_v vce2_v ic1_ua ic2_ua unit_ic1_na unit_ic2_na
.endc

.end

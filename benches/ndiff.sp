* nmos_diffpair: input offset at 5 uA of tail current with both drains at one voltage
X1 da db ga gb s 0 nmos_diffpair

Vdd vdd 0 {vdd}
Itail s 0 5u

* drains held where a pmos mirror load would put them, about a VGS below the rail
VdA vdd da 1
VdB vdd db 1

* gates split about the common mode by the searched offset
Vcm cm 0 {vdd / 2}
Voffset offset 0 0
EgA ga cm offset 0 0.5
EgB gb cm offset 0 -0.5

.control
* chord search on the drain current difference
* Each step is a plain operating point of the open pair, so no loop is left to the solver. The slope is
* taken once, between 0 and 1 mV, because a slope taken between two close steps is lost in the solver's
* own error of about 1 pA. A step is then well under 1e-2 of the last, and a search that has not come
* within 10 pA (2e-4 mV) prints no figure.
setplot const
let trial = 0
let slope = 0
let step = 0

alter Voffset dc = 0
op
let const.slope = i(VdA) - i(VdB)
alter Voffset dc = 1m
op
let const.slope = (i(VdA) - i(VdB) - const.slope) / 1m
let const.trial = 1m
dowhile const.step < 6
  let const.trial = const.trial - (i(VdA) - i(VdB)) / const.slope
  alter Voffset dc = const.trial
  op
  let const.step = const.step + 1
end

let ida_ua = 1e6 * i(VdA)
let idb_ua = 1e6 * i(VdB)
let vs_v = v(s)
let imbalance_pa = 1e12 * (i(VdA) - i(VdB))
print ida_ua idb_ua vs_v imbalance_pa
if abs(imbalance_pa) < 10
  let offset_mv = 1000 * (v(ga) - v(gb))
  print offset_mv
else
  echo "the offset search did not converge"
end
.endc

.end

* pmos_diffpair: input offset at 5 uA of tail current with both drains at one voltage
X1 da db ga gb s vdd pmos_diffpair

Vdd vdd 0 {vdd}
Itail vdd s 5u

* drains held where an nmos mirror load would put them, about a VGS above ground
VdA da 0 1
VdB db 0 1

* gates split about 1.2 V of common mode by the searched offset
Vcm cm 0 1.2
Voffset offset 0 0
EgA ga cm offset 0 0.5
EgB gb cm offset 0 -0.5

.control
* chord search on the drain current difference, as in the nmos pair bench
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

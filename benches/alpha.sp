* npn13G2 unit: VBE at 27 C and dVBE for a current density ratio of 20, at three unit currents
.lib cornerHBT.lib hbt_typ
.temp 27
.param unit_current = 1u

XQ cq bq 0 0 npn13G2 Nx=1

* collector held at 1 V
Vcq cq 0 1

* base current sense
Vbq bb bq 0

* collector current servo, as in the pair bench
Ibq 0 bb {unit_current}
BQ bb 0 i = -i(Vcq) - {unit_current} * tanh(i(Vbq) / {unit_current})

.control
setplot const
let ratio = 20
let levels = vector(3)
let levels[0] = 10n
let levels[1] = 100n
let levels[2] = 1u
let ic = vector(3)
let vbe = vector(3)
let vbe_low = vector(3)

* each unit current, then the same over the ratio for the other side of the pair
let index = 0
dowhile index < 3
  let current = const.levels[index]
  alterparam unit_current = $&current
  reset
  op
  let const.vbe[index] = v(bb)
  let const.ic[index] = -i(vcq)
  let current = const.levels[index] / const.ratio
  alterparam unit_current = $&current
  reset
  op
  let const.vbe_low[index] = v(bb)
  let index = index + 1
  destroy all
end

setplot const
let ic_na = 1e9 * ic
let vbe_mv = 1000 * vbe
let dvbe_mv = 1000 * (vbe - vbe_low)
let alpha = vbe / (vbe - vbe_low)
let thermal_mv = 1000 * 1.380649e-23 * 300.15 / 1.602176634e-19
let ideal_dvbe_mv = thermal_mv * ln(ratio)
print ratio thermal_mv ideal_dvbe_mv
let vbe_10n_mv = vbe_mv[0]
let vbe_100n_mv = vbe_mv[1]
let vbe_1u_mv = vbe_mv[2]
let dvbe_10n_mv = dvbe_mv[0]
let dvbe_100n_mv = dvbe_mv[1]
let dvbe_1u_mv = dvbe_mv[2]
let alpha_10n = alpha[0]
let alpha_100n = alpha[1]
let alpha_1u = alpha[2]
let ic_1u_na = ic_na[2]
print ic_1u_na
print vbe_10n_mv dvbe_10n_mv alpha_10n
print vbe_100n_mv dvbe_100n_mv alpha_100n
print vbe_1u_mv dvbe_1u_mv alpha_1u
.endc

.end

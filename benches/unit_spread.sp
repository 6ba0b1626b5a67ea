* npn13G2 unit: VBE spread per instance at 1 uA and 1 V from collector to emitter
.lib cornerHBT.lib hbt_typ_mismatch
.temp 27

XA ca qa 0 0 npn13G2 Nx=1
XB cb qb 0 0 npn13G2 Nx=1

* collectors held at 1 V
Vca ca 0 1
Vcb cb 0 1

* base current sense
Vba ba qa 0
Vbb bb qb 0

* collector current servo, as in the pair bench
Iba 0 ba 1u
Ibb 0 bb 1u
BA ba 0 i = -i(Vca) - 1u * tanh(i(Vba) / 1u)
BB bb 0 i = -i(Vcb) - 1u * tanh(i(Vbb) / 1u)

.control
let samples = 2000
setplot const
let vbe_a = vector(samples)
let vbe_b = vector(samples)

* mc_source reads the deck again, which draws every agauss anew
setseed 1
let index = 0
dowhile index < samples
  mc_source
  op
  let const.vbe_a[index] = v(ba)
  let const.vbe_b[index] = v(bb)
  let index = index + 1
end

setplot const
let both = vector(2 * samples)
let index = 0
dowhile index < samples
  let both[2 * index] = vbe_a[index]
  let both[2 * index + 1] = vbe_b[index]
  let index = index + 1
end
let vbe_mean_mv = 1000 * mean(both)
let sigma_vbe_mv = 1000 * stddev(both)
let sigma_a_mv = 1000 * stddev(vbe_a)
let sigma_b_mv = 1000 * stddev(vbe_b)
let sigma_diff_mv = 1000 * stddev(vbe_a - vbe_b) / sqrt(2)
print samples vbe_mean_mv sigma_vbe_mv sigma_a_mv sigma_b_mv sigma_diff_mv
.endc

.end

* rppd and cap_cmim: per-device spread at two sizes each, for the budgets of the front end and the modulator
.lib cornerRES.lib res_typ_mismatch
.lib cornerCAP.lib cap_typ_mismatch
.temp 27

* rppd pairs, 3 x 24 um (the string's unit) and 1 x 8 um, each fed 10 uA
XR24A r24a 0 0 rppd w=3u l=24u b=0 m=1
XR24B r24b 0 0 rppd w=3u l=24u b=0 m=1
XR8A r8a 0 0 rppd w=1u l=8u b=0 m=1
XR8B r8b 0 0 rppd w=1u l=8u b=0 m=1
IR24A 0 r24a 10u
IR24B 0 r24b 10u
IR8A 0 r8a 10u
IR8B 0 r8b 10u

* cap_cmim pairs, 25 x 25 um (the array's unit) and 10 x 10 um, top plate driven by 1 V of AC
XC25A 0 c25a cap_cmim w=25u l=25u m=1
XC25B 0 c25b cap_cmim w=25u l=25u m=1
XC10A 0 c10a cap_cmim w=10u l=10u m=1
XC10B 0 c10b cap_cmim w=10u l=10u m=1
VC25A c25a 0 dc 0 ac 1
VC25B c25b 0 dc 0 ac 1
VC10A c10a 0 dc 0 ac 1
VC10B c10b 0 dc 0 ac 1

.control
let samples = 1000
let frequency = 1e6

setplot const
foreach device r24a r24b r8a r8b c25a c25b c10a c10b
  let value_{$device} = vector(samples)
end

* every draw reads the deck again, so each gets its own mismatch
setseed 1
let index = 0
dowhile index < samples
  mc_source
  op
  foreach device r24a r24b r8a r8b
    let const.value_{$device}[index] = v({$device}) / 10u
  end
  ac lin 1 $&const.frequency $&const.frequency
  foreach device c25a c25b c10a c10b
    let const.value_{$device}[index] = abs(imag(i(v{$device}))) / (2 * pi * const.frequency)
  end
  let index = index + 1

  * every analysis leaves a plot behind, and the loop slows down as they pile up
  destroy all
end

* per-device sigma with both devices of a size pooled, and the area term
setplot const
foreach group r24 r8 c25 c10
  let spread_a = value_{$group}a / mean(value_{$group}a) - 1
  let spread_b = value_{$group}b / mean(value_{$group}b) - 1
  let sigma_{$group}_pct = 100 * sqrt((stddev(spread_a)^2 + stddev(spread_b)^2) / 2)
end
let r24_ohm = mean(value_r24a)
let r8_ohm = mean(value_r8a)
let c25_pf = 1e12 * mean(value_c25a)
let c10_pf = 1e12 * mean(value_c10a)
let ar24_pct_um = sigma_r24_pct * sqrt(3 * 24)
let ar8_pct_um = sigma_r8_pct * sqrt(1 * 8)
let ac25_pct_um = sigma_c25_pct * 25
let ac10_pct_um = sigma_c10_pct * 10

* relative standard error of each sigma, from 2 x samples values
let sigma_uncertainty = 1 / sqrt(2 * (2 * samples - 2))
print samples sigma_uncertainty
print r24_ohm sigma_r24_pct ar24_pct_um
print r8_ohm sigma_r8_pct ar8_pct_um
print c25_pf sigma_c25_pct ac25_pct_um
print c10_pf sigma_c10_pct ac10_pct_um
.endc

.end

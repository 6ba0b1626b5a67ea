* sg13_hv nmos and pmos: per-device spread of VT and of the current factor at two square sizes
.lib cornerMOShv.lib mos_tt_mismatch
.temp 27

* diode-connected devices, W/L = 1, so one current serves every size
XN4A n4a n4a 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
XN4B n4b n4b 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
XN10A n10a n10a 0 0 sg13_hv_nmos w=10u l=10u ng=1 m=1
XN10B n10b n10b 0 0 sg13_hv_nmos w=10u l=10u ng=1 m=1
XP4A p4a p4a vdd vdd sg13_hv_pmos w=4u l=4u ng=1 m=1
XP4B p4b p4b vdd vdd sg13_hv_pmos w=4u l=4u ng=1 m=1
XP10A p10a p10a vdd vdd sg13_hv_pmos w=10u l=10u ng=1 m=1
XP10B p10b p10b vdd vdd sg13_hv_pmos w=10u l=10u ng=1 m=1
Vdd vdd 0 3.3

IN4A 0 n4a 5n
IN4B 0 n4b 5n
IN10A 0 n10a 5n
IN10B 0 n10b 5n
IP4A p4a 0 5n
IP4B p4b 0 5n
IP10A p10a 0 5n
IP10B p10b 0 5n

.control
let samples = 2000
let low_current = 5n
let high_current = 10u

setplot const
foreach device n4a n4b n10a n10b p4a p4b p10a p10b
  let v_low_{$device} = vector(samples)
  let v_high_{$device} = vector(samples)
  let k_low_{$device} = vector(samples)
  let k_high_{$device} = vector(samples)
end

* gate voltage and ID/gm at 5 nA (weak inversion) and 10 uA (strong inversion) in every draw
setseed 1
let index = 0
dowhile index < samples
  mc_source
  foreach point low high
    foreach source in4a in4b in10a in10b ip4a ip4b ip10a ip10b
      alter $source dc = const.{$point}_current
    end
    op
    foreach device n4a n4b n10a n10b
      let const.v_{$point}_{$device}[index] = v({$device})
      let const.k_{$point}_{$device}[index] = @n.x{$device}.nsg13_hv_nmos[ids] / @n.x{$device}.nsg13_hv_nmos[gm]
    end
    foreach device p4a p4b p10a p10b
      let const.v_{$point}_{$device}[index] = 3.3 - v({$device})
      let const.k_{$point}_{$device}[index] = @n.x{$device}.nsg13_hv_pmos[ids] / @n.x{$device}.nsg13_hv_pmos[gm]
    end
  end
  let index = index + 1

  * every op leaves a plot behind, and the loop slows down as they pile up
  destroy all
end

* A shift of VT moves both gate voltages alike, while a current factor change moves each by its own ID/gm,
* so the two points give both terms of every draw.
setplot const
foreach device n4a n4b n10a n10b p4a p4b p10a p10b
  let shift_low = v_low_{$device} - mean(v_low_{$device})
  let shift_high = v_high_{$device} - mean(v_high_{$device})
  let beta_{$device} = (shift_low - shift_high) / (k_high_{$device} - k_low_{$device})
  let vt_{$device} = shift_low + k_low_{$device} * beta_{$device}
end

* per-device sigma, both devices of a size pooled, and the area terms
foreach group n4 n10 p4 p10
  let sigma_vt_{$group}_mv = 1000 * sqrt((stddev(vt_{$group}a)^2 + stddev(vt_{$group}b)^2) / 2)
  let sigma_beta_{$group}_pct = 100 * sqrt((stddev(beta_{$group}a)^2 + stddev(beta_{$group}b)^2) / 2)
  let sigma_vt_diff_{$group}_mv = 1000 * stddev(vt_{$group}a - vt_{$group}b) / sqrt(2)
  let sigma_beta_diff_{$group}_pct = 100 * stddev(beta_{$group}a - beta_{$group}b) / sqrt(2)
  let idgm_low_{$group}_mv = 1000 * mean(k_low_{$group}a)
  let idgm_high_{$group}_mv = 1000 * mean(k_high_{$group}a)
end
foreach group n4 p4
  let sqrt_area_{$group} = 4
end
foreach group n10 p10
  let sqrt_area_{$group} = 10
end
foreach group n4 n10 p4 p10
  let avt_{$group}_mv_um = sigma_vt_{$group}_mv * sqrt_area_{$group}
  let abeta_{$group}_pct_um = sigma_beta_{$group}_pct * sqrt_area_{$group}
end

* relative standard error of each sigma, from 2 x samples values
let sigma_uncertainty = 1 / sqrt(2 * (2 * samples - 2))
print samples sigma_uncertainty
foreach group n4 n10 p4 p10
  print idgm_low_{$group}_mv idgm_high_{$group}_mv
  print sigma_vt_{$group}_mv sigma_vt_diff_{$group}_mv avt_{$group}_mv_um
  print sigma_beta_{$group}_pct sigma_beta_diff_{$group}_pct abeta_{$group}_pct_um
end
let vt_law_n = sigma_vt_n4_mv / sigma_vt_n10_mv
let vt_law_p = sigma_vt_p4_mv / sigma_vt_p10_mv
let beta_law_n = sigma_beta_n4_pct / sigma_beta_n10_pct
let beta_law_p = sigma_beta_p4_pct / sigma_beta_p10_pct
print vt_law_n vt_law_p beta_law_n beta_law_p
.endc

.end

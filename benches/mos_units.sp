* sg13_hv units of the mirrors and pairs: VGS and ID/gm at their design currents
.lib cornerMOShv.lib mos_tt
.temp 27

Vdd vdd 0 3.3

* nmos mirror unit: two fingers of three 10 um gates in series, here as three ng = 2 devices
.subckt nstack d g1 g2 g3
X1 d g1 a 0 sg13_hv_nmos w=8u l=10u ng=2 m=1
X2 a g2 b 0 sg13_hv_nmos w=8u l=10u ng=2 m=1
X3 b g3 0 0 sg13_hv_nmos w=8u l=10u ng=2 m=1
.ends

* diode-connected at 2 uA, and at 2.002 uA for gm along the diode line
XNM nm nm nm nm nstack
XNG ng ng ng ng nstack
INM 0 nm 2u
ING 0 ng 2.002u

* 1 mV in series with one gate at a time; the gate voltage rises by that gate's share of a common shift
XN1 n1 k1 n1 n1 nstack
XN2 n2 n2 k2 n2 nstack
XN3 n3 n3 n3 k3 nstack
V1 k1 n1 -1m
V2 k2 n2 -1m
V3 k3 n3 -1m
IN1 0 n1 2u
IN2 0 n2 2u
IN3 0 n3 2u

* pmos mirror unit, diode-connected at 2 uA
XPM pm pm vdd vdd sg13_hv_pmos w=10u l=10u ng=2 m=1
IPM pm 0 2u

* pair units at a quarter of a side's 2.5 uA, gates and drains as in the pair benches
XNP nd ngp ns 0 sg13_hv_nmos w=24u l=5u ng=4 m=1
XPP pd pg ps vdd sg13_hv_pmos w=14u l=3.5u ng=2 m=1
VNG ngp 0 1.65
VND nd 0 2.3
INP ns 0 0.625u
VPG pg 0 1.2
VPD pd 0 1
IPP vdd ps 0.625u

.control
op
let vgs_nmirror_v = v(nm)
let idgm_nmirror_mv = 1000 * 2u * (v(ng) - v(nm)) / 0.002u
let share_drain = (v(n1) - v(nm)) / 1e-3
let share_middle = (v(n2) - v(nm)) / 1e-3
let share_source = (v(n3) - v(nm)) / 1e-3
let stack_factor = sqrt(3 * (share_drain ^ 2 + share_middle ^ 2 + share_source ^ 2))
let vsg_pmirror_v = 3.3 - v(pm)
let idgm_pmirror_mv = 1000 * @n.xpm.nsg13_hv_pmos[ids] / @n.xpm.nsg13_hv_pmos[gm]
let vgs_ndiff_v = v(ngp) - v(ns)
let idgm_ndiff_mv = 1000 * @n.xnp.nsg13_hv_nmos[ids] / @n.xnp.nsg13_hv_nmos[gm]
let vsg_pdiff_v = v(ps) - v(pg)
let idgm_pdiff_mv = 1000 * @n.xpp.nsg13_hv_pmos[ids] / @n.xpp.nsg13_hv_pmos[gm]
print vgs_nmirror_v idgm_nmirror_mv vsg_pmirror_v idgm_pmirror_mv
print share_drain share_middle share_source stack_factor
print vgs_ndiff_v idgm_ndiff_mv vsg_pdiff_v idgm_pdiff_mv
.endc

.end

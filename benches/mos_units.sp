* sg13_hv units of the mirrors and pairs: VGS and ID/gm at their design currents
.lib cornerMOShv.lib mos_tt
.temp 27

Vdd vdd 0 3.3

* mirror units, diode-connected at 2 uA
XNM nm nm 0 0 sg13_hv_nmos w=8u l=30u ng=2 m=1
XPM pm pm vdd vdd sg13_hv_pmos w=10u l=10u ng=2 m=1
INM 0 nm 2u
IPM pm 0 2u

* pair units at a quarter of a side's 2.5 uA, gates and drains as in the pair benches
XNP nd ng ns 0 sg13_hv_nmos w=24u l=5u ng=2 m=1
XPP pd pg ps vdd sg13_hv_pmos w=14u l=3.5u ng=2 m=1
VNG ng 0 1.65
VND nd 0 2.3
INP ns 0 0.625u
VPG pg 0 1.2
VPD pd 0 1
IPP vdd ps 0.625u

.control
op
let vgs_nmirror_v = v(nm)
let idgm_nmirror_mv = 1000 * @n.xnm.nsg13_hv_nmos[ids] / @n.xnm.nsg13_hv_nmos[gm]
let vsg_pmirror_v = 3.3 - v(pm)
let idgm_pmirror_mv = 1000 * @n.xpm.nsg13_hv_pmos[ids] / @n.xpm.nsg13_hv_pmos[gm]
let vgs_ndiff_v = v(ng) - v(ns)
let idgm_ndiff_mv = 1000 * @n.xnp.nsg13_hv_nmos[ids] / @n.xnp.nsg13_hv_nmos[gm]
let vsg_pdiff_v = v(ps) - v(pg)
let idgm_pdiff_mv = 1000 * @n.xpp.nsg13_hv_pmos[ids] / @n.xpp.nsg13_hv_pmos[gm]
print vgs_nmirror_v idgm_nmirror_mv vsg_pmirror_v idgm_pmirror_mv
print vgs_ndiff_v idgm_ndiff_mv vsg_pdiff_v idgm_pdiff_mv
.endc

.end

* ranges_nmos_l_low_inside, extracted by Magic
.subckt ranges_nmos_l_low_inside D G S B
X0 D G S B sg13_hv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.45u pre_layout=0
.ends ranges_nmos_l_low_inside

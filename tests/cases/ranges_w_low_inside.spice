* ranges_w_low_inside, extracted by Magic
.subckt ranges_w_low_inside D G S B
X0 D G S B sg13_hv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=300n l=1u pre_layout=0
.ends ranges_w_low_inside

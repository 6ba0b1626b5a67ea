* ranges_w_high_past, extracted by Magic
.subckt ranges_w_high_past D G S B
X0 D G S B sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10.001u l=1u pre_layout=0
.ends ranges_w_high_past

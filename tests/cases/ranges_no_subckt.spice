XM1 D G S B sg13_hv_nmos w=8u l=1u ng=2 m=1

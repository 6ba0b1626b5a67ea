# every contact of the left side of ptap_ring removed, the other three sides still contacted
cell = "ptap_ring"
cut = [{layer = "Cont", box = [-8.1, -4.3, -7.3, 29.6]}]

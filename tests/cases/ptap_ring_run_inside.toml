# the left side of ptap_ring with its contacts between y = 6.1 and 17.7 um removed, an uncontacted run of 11.78 um
cell = "ptap_ring"
cut = [{layer = "Cont", box = [-8.1, 6.1, -7.3, 17.7]}]

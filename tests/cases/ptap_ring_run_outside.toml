# the left side of ptap_ring with its contacts between y = 5.75 and 17.7 um removed, an uncontacted run of 12.14 um
cell = "ptap_ring"
cut = [{layer = "Cont", box = [-8.1, 5.75, -7.3, 17.7]}]

# the left side of nwell_ring with its contacts between y = 3.7 and 15.6 um removed, an uncontacted run of 12.15 um
cell = "nwell_ring"
cut = [{layer = "Cont", box = [-66.6, 3.7, -65.3, 15.6]}]

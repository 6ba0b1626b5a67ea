# the left side of nwell_ring with its contacts between y = 4.05 and 15.6 um removed, an uncontacted run of 11.79 um
cell = "nwell_ring"
cut = [{layer = "Cont", box = [-66.6, 4.05, -65.3, 15.6]}]

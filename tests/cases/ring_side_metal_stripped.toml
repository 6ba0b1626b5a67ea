# the Metal1 over the left side of ptap_ring removed, its contacts left in place, so they join nothing to VSS
cell = "ptap_ring"
cut = [{layer = "Metal1", box = [-8.1, -4.3, -7.3, 29.6]}]

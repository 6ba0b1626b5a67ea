# the Metal1 of the left side of ptap_ring cut at y = 0 and y = 24 um, so the contacts between the cuts reach VSS
# only through the p+ tap itself; the run from y = 0 to 24.5 um has no contact joined to VSS by metal
cell = "ptap_ring"
cut = [{layer = "Metal1", box = [-8.1, 0.0, -7.3, 0.5]}, {layer = "Metal1", box = [-8.1, 24.0, -7.3, 24.5]}]

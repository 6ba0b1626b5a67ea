# a 1 um gap cut through the tap of the left side of nwell_ring
cell = "nwell_ring"
cut = [
    {layer = "Activ", box = [-19.5, -0.5, -17.5, 0.5]},
    {layer = "Cont", box = [-19.5, -0.5, -17.5, 0.5]},
    {layer = "Metal1", box = [-19.5, -0.5, -17.5, 0.5]},
]

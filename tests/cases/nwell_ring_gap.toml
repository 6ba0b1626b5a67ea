# a 1 um gap cut through the tap of the left side of nwell_ring
cell = "nwell_ring"
cut = [
    {layer = "Activ", box = [-67.0, 9.5, -65.0, 10.5]},
    {layer = "Cont", box = [-67.0, 9.5, -65.0, 10.5]},
    {layer = "Metal1", box = [-67.0, 9.5, -65.0, 10.5]},
]

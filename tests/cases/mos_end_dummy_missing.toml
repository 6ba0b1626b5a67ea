# the gate of the west end dummy of the bottom row of nmos_diffpair removed
cell = "nmos_diffpair"
cut = [{layer = "GatPoly", box = [-27.3, -0.5, -22.1, 12.3]}]

# the gate of the west end dummy of the bottom row of nmos_diffpair removed
cell = "nmos_diffpair"
cut = [{layer = "GatPoly", box = [-49.0, -0.5, -43.5, 6.3]}]

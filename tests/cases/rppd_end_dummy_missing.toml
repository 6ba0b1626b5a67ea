# the poly of the west end dummy of the bottom row removed
base = "rppd_string"
cut = [{layer = "GatPoly", box = [-0.5, 2.0, 2.5, 11.0]}]

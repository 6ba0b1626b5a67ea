# the whole pmos_diffpair cell turned by m0 about its origin
cell = "pmos_diffpair"
transform = "m0"

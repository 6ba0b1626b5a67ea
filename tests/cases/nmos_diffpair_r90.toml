# the whole nmos_diffpair cell turned by r90 about its origin
cell = "nmos_diffpair"
transform = "r90"

# the whole hbt_pair cell turned by m90 about its origin
cell = "hbt_pair"
transform = "m90"

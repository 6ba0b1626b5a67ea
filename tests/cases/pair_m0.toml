# the whole hbt_pair cell turned by m0 about its origin
cell = "hbt_pair"
transform = "m0"

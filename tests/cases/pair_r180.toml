# the whole hbt_pair cell turned by r180 about its origin
cell = "hbt_pair"
transform = "r180"

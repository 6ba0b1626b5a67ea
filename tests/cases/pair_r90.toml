# the whole hbt_pair cell turned by r90 about its origin
cell = "hbt_pair"
transform = "r90"

# the whole hbt_pair cell turned by r270 about its origin
cell = "hbt_pair"
transform = "r270"

# the E label removed from hbt_pair
cell = "hbt_pair"
unlabel = ["E"]

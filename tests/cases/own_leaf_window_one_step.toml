# the dummy at site (2, 0) of hbt_pair placed from its own copy of the leaf, its emitter window one grid step longer
cell = "hbt_pair"
own_leaf = [{sites = [[2, 0]], layer = "EmWind", longer = 0.005}]

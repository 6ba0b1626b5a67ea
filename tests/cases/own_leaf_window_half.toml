# ten of the twenty sites of hbt_pair placed from a leaf copy whose emitter window is 0.1 um longer
cell = "hbt_pair"

[[own_leaf]]
sites = [[1, 0], [2, 0], [3, 0], [0, 1], [1, 1], [2, 1], [3, 1], [4, 1], [0, 2], [1, 2]]
layer = "EmWind"
longer = 0.1

# hbt_pair flattened, so no leaf cell is left to give the unit's window
cell = "hbt_pair"
flatten = true

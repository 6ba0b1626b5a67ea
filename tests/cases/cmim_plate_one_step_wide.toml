# the MIM plate of the C1 unit at column 2, row 1 widened by one grid step to the east
base = "cmim_shared_top"
add = [{layer = "MIM", box = [20.5, 6.5, 20.505, 11.5]}]

# the MIM of the dummy at column 0, row 2 removed
base = "cmim_shared_top"
cut = [{layer = "MIM", box = [-3.0, 15.0, 3.0, 21.0]}]

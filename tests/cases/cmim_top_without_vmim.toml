# the Vmim cuts of the C1 unit at column 2, row 1 removed, so its MIM plate reaches no TopMetal1
base = "cmim_shared_top"
cut = [{layer = "Vmim", box = [15.5, 6.5, 20.5, 11.5]}]

base = "cmim_shared_top"
drop = ["Vmim"]

# nwell_ring_run_outside with the contact above the run moved 0.145 um down, a run of 12.005 um
base = "nwell_ring_run_outside"
shift = [{layer = "Cont", box = [-66.6, 15.7, -65.3, 15.9], dy = -0.145}]

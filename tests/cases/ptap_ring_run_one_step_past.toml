# ptap_ring_run_outside with the contact above the run moved 0.135 um down, a run of 12.005 um
base = "ptap_ring_run_outside"
shift = [{layer = "Cont", box = [-8.1, 17.8, -7.3, 18.0], dy = -0.135}]

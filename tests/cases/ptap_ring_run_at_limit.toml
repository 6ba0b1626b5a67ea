# ptap_ring_run_outside with the contact above the run moved 0.14 um down, a run of 12.000 um
base = "ptap_ring_run_outside"
shift = [{layer = "Cont", box = [-8.1, 17.8, -7.3, 18.0], dy = -0.14}]

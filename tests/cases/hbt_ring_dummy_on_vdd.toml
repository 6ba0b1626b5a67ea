# the ring dummy at column 0, row 3 tied to VDD
base = "hbt_ring"
tie = [{site = [0, 3], net = "VDD"}]

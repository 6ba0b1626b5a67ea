# a slit across the Metal2 base jog of Q2, above its via to the B2 track
cell = "hbt_pair"
cut = [{layer = "Metal2", site = [2, 2], box = [0.4, -1.9, 0.8, -1.8]}]

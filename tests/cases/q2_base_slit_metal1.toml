# a slit across the Metal1 base riser of Q2
cell = "hbt_pair"
cut = [{layer = "Metal1", site = [2, 2], box = [0.35, -1.34, 0.85, -1.28]}]

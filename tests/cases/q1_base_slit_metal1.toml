# a slit across the Metal1 base riser of the Q1 unit in the bottom row, left
cell = "hbt_pair"
cut = [{layer = "Metal1", site = [1, 0], box = [0.35, -1.34, 0.85, -1.28]}]

# a Q1 unit's emitter window lengthened by one grid step
cell = "hbt_pair"
add = [{layer = "EmWind", site = [1, 0], box = [-0.035, 0.45, 0.035, 0.455]}]

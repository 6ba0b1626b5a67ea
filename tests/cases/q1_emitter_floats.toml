# both Via2 cuts between the emitter pad and the row's Metal3 strip removed from a Q1 unit
cell = "hbt_pair"
cut = [{layer = "Via2", site = [1, 0], box = [-0.15, -0.35, 0.15, 0.36]}]

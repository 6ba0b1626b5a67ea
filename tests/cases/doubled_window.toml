# an EmWind box merged onto a Q1 unit's window, doubling its length
cell = "hbt_pair"
add = [{layer = "EmWind", site = [1, 0], box = [-0.035, 0.45, 0.035, 1.35]}]

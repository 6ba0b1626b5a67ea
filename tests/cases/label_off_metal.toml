# a second B1 label over the middle of the array, where no Metal4 runs
cell = "hbt_pair"
label = [{text = "B1", layer = "Metal4.text", site = [2, 2], at = [0.0, 0.0]}]

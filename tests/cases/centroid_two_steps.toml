# one Q1 unit moved 0.2 um: Q1 moves 0.02 um, the array 0.01 um
base = "pair"
move = [{site = [1, 0], dx = 0.2}]

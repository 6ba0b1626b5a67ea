# one Q1 unit moved 0.1 um: Q1 moves 0.01 um, the array 0.005 um
base = "pair"
move = [{site = [1, 0], dx = 0.1}]

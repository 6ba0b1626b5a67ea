# Q2 moved 0.18 um right
base = "small_array"
move = [{site = [1, 1], dx = 0.18}]

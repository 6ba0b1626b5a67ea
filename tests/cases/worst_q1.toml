# Q1's bottom left unit moved 0.36 um right
base = "small_array"
move = [{site = [0, 0], dx = 0.36}]

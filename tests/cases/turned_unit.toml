# Q1's bottom left unit turned by 180 degrees about its emitter, its labels turned with it
base = "small_array"
turn = [{site = [0, 0], to = "r180"}]

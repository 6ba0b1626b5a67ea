base = "small_array"
ring = "gap"

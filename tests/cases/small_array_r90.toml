base = "small_array"
transform = "r90"

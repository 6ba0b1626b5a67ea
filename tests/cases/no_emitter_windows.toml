base = "small_array"
drop = ["EmWind"]

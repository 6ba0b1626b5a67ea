# the body of the bottom R2 unit at column 1 one grid step longer at its upper end, under PolyRes and SalBlock
base = "rppd_string"
add = [
    {layer = "PolyRes", box = [3.0, 9.43, 5.0, 9.435]},
    {layer = "SalBlock", box = [2.8, 9.43, 5.2, 9.435]},
]

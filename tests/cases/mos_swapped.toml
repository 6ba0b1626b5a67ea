# the A unit and the B unit of the bottom row swapped, two fingers each
base = "mos_pair"

[mos]
rows = ["BA", "BA"]

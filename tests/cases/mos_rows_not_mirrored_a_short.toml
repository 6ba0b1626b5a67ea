# BAAB in both rows: every centroid still on the array's, but B holds both ends of each unit island
base = "mos_rows_not_mirrored"

[mos]
rows = ["BAAB", "BAAB"]

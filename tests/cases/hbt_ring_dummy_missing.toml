# the ring dummy at column 0, row 2 left out
base = "hbt_ring"
pattern = [
    "DDDDDD",
    "DABAAD",
    ".AAABD",
    "DBAAAD",
    "DAABAD",
    "DDDDDD",
]

# the Q2 unit at column 2, row 1 swapped with the ring dummy below it
base = "hbt_ring"
pattern = [
    "DDBDDD",
    "DADAAD",
    "DAAABD",
    "DBAAAD",
    "DAABAD",
    "DDDDDD",
]

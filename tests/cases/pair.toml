# the hbt_pair array, checked against the hbt_pair table
table = "hbt_pair"
pattern = [
    ".ADA.",
    "DADAD",
    "ADBDA",
    ".ADA.",
    "AD.DA",
]

# the leftmost dummy of the second row removed
base = "pair"
pattern = [
    ".ADA.",
    ".ADAD",
    "ADBDA",
    ".ADA.",
    "AD.DA",
]

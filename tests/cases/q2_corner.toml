# Q2 swapped with the Q1 unit in the bottom row, left
base = "pair"
pattern = [
    ".BDA.",
    "DADAD",
    "ADADA",
    ".ADA.",
    "AD.DA",
]

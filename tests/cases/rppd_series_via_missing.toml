# the Via1 on the upper head of the second R3 unit removed, which opens R3 at its middle net
base = "rppd_two_units"
cut = [{layer = "Via1", box = [9.3, 9.5, 9.7, 9.9]}]

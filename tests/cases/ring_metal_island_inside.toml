# the Metal1 of the left side of ptap_ring cut between its contacts at y = 5.69 and y = 17.28 um; the nearest
# contacts inside Metal1 joined to VSS then leave a run of 11.78 um (5.67 to 17.45 um), within 12 um
cell = "ptap_ring"
cut = [{layer = "Metal1", box = [-8.1, 5.69, -7.3, 5.85]}, {layer = "Metal1", box = [-8.1, 17.28, -7.3, 17.42]}]

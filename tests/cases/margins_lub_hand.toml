# N+ rectangle 30 x 10 um with one small tie off its lower left corner.
# The far corner (30, 10) is nearest to the tie's corner (-1, -1):
# sqrt(31^2 + 11^2) = sqrt(1082) = 32.894 um.
distance = 32.894
corner = [30.0, 10.0]
add = [
    {layer = "Activ", box = [0.0, 0.0, 30.0, 10.0]},
    {layer = "Activ", box = [-2.0, -2.0, -1.0, -1.0]},
    {layer = "pSD", box = [-2.2, -2.2, -0.8, -0.8]},
    {layer = "Cont", box = [-1.58, -1.58, -1.42, -1.42]},
]

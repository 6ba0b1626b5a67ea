# Metal1 only, so no Activ of any kind
add = [
    {layer = "Metal1", box = [0.0, 0.0, 5.0, 0.16]},
]

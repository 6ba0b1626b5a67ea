# every contact of nwell_ring removed
cell = "nwell_ring"
cut = [{layer = "Cont", box = [-30.0, -20.0, 30.0, 20.0]}]

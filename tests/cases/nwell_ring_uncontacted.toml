# every contact of nwell_ring removed
cell = "nwell_ring"
cut = [{layer = "Cont", box = [-70.0, -10.0, 70.0, 30.0]}]

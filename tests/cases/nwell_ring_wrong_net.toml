# nwell_ring labelled VSS instead of VDD
cell = "nwell_ring"
rename = [{text = "VDD", to = "VSS"}]

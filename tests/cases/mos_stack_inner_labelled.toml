# mos_stack_row with the diffusion between the first two gates of A contacted and labelled X, so they are no stack
base = "mos_stack_row"
add = [{layer = "Cont", box = [-1.645, 0.42, -1.485, 0.58]}, {layer = "Metal1", box = [-1.665, 0.2, -1.465, 0.8]}]
label = [{layer = "Metal1.text", text = "X", at = [-1.565, 0.5]}]

# mos_stack_mirror drawn in stacks of two gates against a table of three
base = "mos_stack_mirror"

[mos]
stack = 2

# mos_stack_row with its east end dummy a stack of two gates
base = "mos_stack_row"

[mos]
rows = ["VSS [VSS] [VSS] [VSS] VSS | S (GA) (GA) (GA) DA (GA) (GA) (GA) S | VSS [VSS] [VSS] VSS"]

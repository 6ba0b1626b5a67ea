# mos_stack_row with the east finger of A a stack of four gates
base = "mos_stack_row"

[mos]
rows = ["VSS [VSS] [VSS] [VSS] VSS | S (GA) (GA) (GA) DA (GA) (GA) (GA) (GA) S | VSS [VSS] [VSS] [VSS] VSS"]

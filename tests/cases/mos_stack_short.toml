# mos_stack_row with the west finger of A a stack of two gates
base = "mos_stack_row"

[mos]
rows = ["VSS [VSS] [VSS] [VSS] VSS | S (GA) (GA) DA (GA) (GA) (GA) S | VSS [VSS] [VSS] [VSS] VSS"]

top = "blocks/doors_spdt.spice"
pins = ["rfc", "rf1", "rf2", "sel", "trim0", "trim1", "vdd", "vss"]
ports = ["rfc", "rf1", "rf2"]
driver_outputs = ["ctl", "ctl_b"]
trim_table = "trim/codes.csv"
p1db_state = "rf1"
edges = [["rf2", "rf1"], ["rf1", "rf2"]]

[states]
rf1 = {sel = 1}
rf2 = {sel = 0}

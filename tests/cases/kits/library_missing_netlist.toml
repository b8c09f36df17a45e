name = "library_missing_netlist"
spiceinit = "../golden/spiceinit"
model_folders = ["."]
geometry_scale = 1e-6

[[corner]]
name = "typical"
models = ".include $KIT_DIR/probe_bins.sp"
liberty = "../golden/typical.lib"

[[class]]
name = "split_nmos"
polarity = "n"
instance = "X{name} {drain} {gate} {source} {bulk} split_nmos w={width} l={length}"
vth = "@m.x{name}.msplit_nmos[vth]"
vth_sign = "magnitude"
rated_supply = 1.8
maximum_gm_limit_mv = 25
bins = { file = "probe_bins.sp", subcircuit = "split_nmos" }
lengths = { width = 5.0, values = [0.1, 1.0] }
widths = { length = 0.1, values = [1.0, 2.0] }
cells = [[1.0, 0.1]]

[library]
netlist = "no_such_cells.spice"
cells = ["kitcheck_inv"]

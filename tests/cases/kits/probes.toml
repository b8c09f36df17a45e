name = "probes"
spiceinit = "../golden/spiceinit"
model_folders = ["."]
geometry_scale = 1e-6

[[corner]]
name = "typical"
models = ".include $KIT_DIR/probe_bins.sp"
liberty = "../golden/typical.lib"

# the length 0.499 is also the probe 1 nm below the 0.5 um edge
[[class]]
name = "split_nmos"
polarity = "n"
instance = "X{name} {drain} {gate} {source} {bulk} split_nmos w={width} l={length}"
vth = "@m.x{name}.msplit_nmos[vth]"
vth_sign = "magnitude"
rated_supply = 1.8
maximum_gm_limit_mv = 25
bins = { file = "probe_bins.sp", subcircuit = "split_nmos" }
lengths = { width = 5.0, values = [0.1, 0.499, 1.0, 5.0] }
widths = { length = 0.1, values = [1.0, 2.0, 10.0] }
cells = [[2.0, 0.1]]

[[class]]
name = "gap_nmos"
polarity = "n"
instance = "X{name} {drain} {gate} {source} {bulk} gap_nmos w={width} l={length}"
vth = "@m.x{name}.mgap_nmos[vth]"
vth_sign = "magnitude"
rated_supply = 1.8
maximum_gm_limit_mv = 25
bins = { file = "probe_bins.sp", subcircuit = "gap_nmos" }
lengths = { width = 2.0, values = [0.1, 0.5, 0.6, 5.0] }
widths = { length = 0.1, values = [1.0, 10.0] }
cells = [[1.0, 0.1]]

[[class]]
name = "span_nmos"
polarity = "n"
instance = "X{name} {drain} {gate} {source} {bulk} span_nmos w={width} l={length}"
vth = "@m.x{name}.mspan_nmos[vth]"
vth_sign = "magnitude"
rated_supply = 1.8
maximum_gm_limit_mv = 25
bins = { file = "probe_bins.sp", subcircuit = "span_nmos" }
lengths = { width = 2.0, values = [0.1, 0.5, 5.0] }
widths = { length = 0.1, values = [1.0, 10.0] }
cells = [[1.0, 0.1]]

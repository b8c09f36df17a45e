name = "unknown_key"
spiceinit = "../golden/spiceinit"
model_folders = ["."]
geometry_scale = 1e-6

[[corner]]
name = "typical"
models = ".include $KIT_DIR/bins.sp"
liberty = "../golden/typical.lib"

[[class]]
name = "small_nmos"
polarity = "n"
instance = "X{name} {drain} {gate} {source} {bulk} small_nmos w={width} l={length}"
vth = "@m.x{name}.msmall_nmos[vth]"
vth_sign = "magnitude"
rated_supply = 1.8
maximum_gm_limit_mv = 25
vth_offset = 0.01
lengths = { width = 10.0, values = [0.1, 1.0] }
widths = { length = 0.1, values = [1.0, 10.0] }
cells = [[5.0, 0.5]]

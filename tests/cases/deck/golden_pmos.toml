name = "deck_golden"
spiceinit = "../golden/spiceinit"
model_folders = ["../golden"]
geometry_scale = 1e-6

[[corner]]
name = "typical"
models = ".include $KIT_DIR/../golden/models.sp"
liberty = "../golden/typical.lib"

[[class]]
name = "golden_pmos"
polarity = "p"
instance = "M{name} {drain} {gate} {source} {bulk} golden_pmos w={width}u l={length}u"
vth = "@m{name}[von]"
vth_sign = "signed"
rated_supply = 1.8
maximum_gm_limit_mv = 25
model_range = { subcircuit = "golden_pmos", lmin = 0.1, lmax = 100.0, wmin = 0.1, wmax = 100.0, source = "the test card states no size limit, so the kit file gives one" }
lengths = { width = 10.0, values = [1.0] }
widths = { length = 1.0, values = [10.0] }
cells = [[10.0, 1.0]]

name = "golden_card"
spiceinit = "spiceinit"
model_folders = ["."]
geometry_scale = 1e-6

[[corner]]
name = "typical"
models = ".include $KIT_DIR/models.sp"
liberty = "typical.lib"

# von (signed) stands in for vth on a level-3 instance
[[class]]
name = "golden_card_nmos"
polarity = "n"
instance = "M{name} {drain} {gate} {source} {bulk} golden_card_nmos w={width}u l={length}u"
vth = "@m{name}[von]"
vth_sign = "signed"
rated_supply = 1.8
maximum_gm_limit_mv = 25
oxide_thickness = "tox"
model_range = { subcircuit = "golden_card_nmos", lmin = 0.1, lmax = 100.0, wmin = 0.1, wmax = 100.0, source = "the test card states no size limit, so the kit file gives one" }
lengths = { width = 10.0, values = [0.5, 1.0, 2.0, 5.0] }
widths = { length = 0.5, values = [1.0, 2.0, 10.0] }
cells = [[5.0, 0.5]]

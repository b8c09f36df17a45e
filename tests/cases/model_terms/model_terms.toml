name = "model_terms"
spiceinit = "spiceinit"
model_folders = ["."]
geometry_scale = 1e-6

[[corner]]
name = "typical"
models = ".include $KIT_DIR/models.sp"
liberty = "typical.lib"

# channel-length modulation alone, lambda = 0.05 1/V
[[class]]
name = "lambda_nmos"
polarity = "n"
instance = "M{name} {drain} {gate} {source} {bulk} lambda_nmos w={width}u l={length}u"
vth = "@m{name}[von]"
vth_sign = "signed"
rated_supply = 1.8
maximum_gm_limit_mv = 25
model_range = { subcircuit = "lambda_nmos", lmin = 0.1, lmax = 100.0, wmin = 0.1, wmax = 100.0, source = "the test card states no size limit, so the kit file gives one" }
lengths = { width = 10.0, values = [1.0, 2.0, 4.0] }
widths = { length = 1.0, values = [2.0, 10.0, 20.0] }
cells = [[5.0, 1.0]]

# mobility degradation alone, theta = 0.2 1/V
[[class]]
name = "theta_nmos"
polarity = "n"
instance = "M{name} {drain} {gate} {source} {bulk} theta_nmos w={width}u l={length}u"
vth = "@m{name}[von]"
vth_sign = "signed"
rated_supply = 1.8
maximum_gm_limit_mv = 25
model_range = { subcircuit = "theta_nmos", lmin = 0.1, lmax = 100.0, wmin = 0.1, wmax = 100.0, source = "the test card states no size limit, so the kit file gives one" }
lengths = { width = 10.0, values = [1.0, 2.0, 4.0] }
widths = { length = 1.0, values = [2.0, 10.0, 20.0] }
cells = [[5.0, 1.0]]

# body effect alone beside theta, gamma = 0.5 sqrt(V) and phi = 0.7 V
[[class]]
name = "body_nmos"
polarity = "n"
instance = "M{name} {drain} {gate} {source} {bulk} body_nmos w={width}u l={length}u"
vth = "@m{name}[von]"
vth_sign = "signed"
rated_supply = 1.8
maximum_gm_limit_mv = 25
model_range = { subcircuit = "body_nmos", lmin = 0.1, lmax = 100.0, wmin = 0.1, wmax = 100.0, source = "the test card states no size limit, so the kit file gives one" }
lengths = { width = 10.0, values = [1.0, 2.0, 4.0] }
widths = { length = 1.0, values = [2.0, 10.0, 20.0] }
cells = [[5.0, 1.0]]

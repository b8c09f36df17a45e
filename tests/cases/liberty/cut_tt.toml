name = "cut_liberty"
spiceinit = "../golden/spiceinit"
model_folders = ["../golden"]
geometry_scale = 1e-6

# the test cuts a Liberty file in its build folder and names it in UVT_CUT_LIBERTY
[[corner]]
name = "tt"
models = ".include $KIT_DIR/../golden/models.sp"
liberty = "$UVT_CUT_LIBERTY"

# level-1 instances have no vth, so von (signed) stands in for it
[[class]]
name = "golden_nmos"
polarity = "n"
instance = "M{name} {drain} {gate} {source} {bulk} golden_nmos w={width}u l={length}u"
vth = "@m{name}[von]"
vth_sign = "signed"
rated_supply = 1.8
maximum_gm_limit_mv = 25
model_range = { subcircuit = "golden_nmos", lmin = 0.1, lmax = 100.0, wmin = 0.1, wmax = 100.0, source = "the test card states no size limit, so the kit file gives one" }
lengths = { width = 10.0, values = [1.0, 2.0, 4.0] }
widths = { length = 1.0, values = [2.0, 10.0, 20.0] }
cells = [[5.0, 1.0]]

name = "deck_ihp"
spiceinit = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit"
model_folders = ["$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models", "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi"]

# the kit's .spiceinit loads the PSP 103 OSDI files from $PDK_ROOT/$PDK
environment = { PDK = "ihp-sg13g2" }
geometry_scale = 1e-6

[[corner]]
name = "tt"
models = ".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt"
liberty = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"

# one geometry of kits/ihp-sg13g2.toml
[[class]]
name = "sg13_lv_nmos"
polarity = "n"
instance = "X{name} {drain} {gate} {source} {bulk} sg13_lv_nmos w={width}u l={length}u ng={fingers}"
vth = "@n.x{name}.nsg13_lv_nmos[vth]"
vth_sign = "magnitude"
rated_supply = 1.2
maximum_gm_limit_mv = 95
model_range = { subcircuit = "sg13_lv_nmos", lmin = 0.13, lmax = 10.0, wmin = 0.15, wmax = 10.0, source = "cornerMOSlv.lib, valid range for model L = (0.13 - 10)um, W = (0.15 - 10)um" }
lengths = { width = 5.0, values = [0.13] }
widths = { length = 0.13, values = [5.0] }
cells = [[5.0, 0.13]]

name = "ihp_no_fingers_placeholder"
spiceinit = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit"
model_folders = ["$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models", "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi"]
environment = { PDK = "ihp-sg13g2" }
geometry_scale = 1e-6

[[corner]]
name = "tt"
models = ".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt"
liberty = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"

[[class]]
name = "sg13_lv_nmos"
polarity = "n"
instance = "X{name} {drain} {gate} {source} {bulk} sg13_lv_nmos w={width}u l={length}u"
vth = "@n.x{name}.nsg13_lv_nmos[vth]"
vth_sign = "magnitude"
rated_supply = 1.2
maximum_gm_limit_mv = 40
model_range = { subcircuit = "sg13_lv_nmos", lmin = 0.13, lmax = 10.0, wmin = 0.15, wmax = 10.0, source = "cornerMOSlv.lib, valid range for model L = (0.13 - 10)um, W = (0.15 - 10)um" }
lengths = { width = 5.0, values = [0.13, 1.0] }
widths = { length = 0.13, values = [0.15, 1.0] }

[library]
netlist = "ihp_cells.spice"
cells = ["ihp_two_fingers"]
netlist_scale = 1e6

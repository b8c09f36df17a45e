name = "sky130_inverter"
spiceinit = "$PDK_ROOT/sky130A/libs.tech/combined/spinit"
model_folders = ["$PDK_ROOT/sky130A/libs.tech/combined", "$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice"]
geometry_scale = 1e-6

# The sky130 corners and the two classes of one inverter, on five geometries a class. Each class gives its
# bins as one model range, so that the kit circuit holds no bin-edge probe and the job list test stays short.
[[corner]]
name = "tt"
models = ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt"
liberty = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"

[[corner]]
name = "ff"
models = ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff"
liberty = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib"

[[corner]]
name = "ss"
models = ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss"
liberty = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib"

[library]
netlist = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
cells = ["sky130_fd_sc_hd__inv_1"]

[[class]]
name = "nfet_01v8"
polarity = "n"
instance = "X{name} {drain} {gate} {source} {bulk} sky130_fd_pr__nfet_01v8 w={width} l={length}"
vth = "@m.x{name}.msky130_fd_pr__nfet_01v8[vth]"
vth_sign = "magnitude"
rated_supply = 1.8
maximum_gm_limit_mv = 40
oxide_thickness = "toxe"
model_range = { subcircuit = "sky130_fd_pr__nfet_01v8", lmin = 0.15, lmax = 100.0, wmin = 0.42, wmax = 100.0, source = "the sizes of this test kit, which probes no bin edge" }
lengths = { width = 1.0, values = [0.15, 0.5, 1.5] }
widths = { length = 0.15, values = [0.65, 1.0, 2.0] }

[[class]]
name = "pfet_01v8_hvt"
polarity = "p"
instance = "X{name} {drain} {gate} {source} {bulk} sky130_fd_pr__pfet_01v8_hvt w={width} l={length}"
vth = "@m.x{name}.msky130_fd_pr__pfet_01v8_hvt[vth]"
vth_sign = "magnitude"
rated_supply = 1.8
maximum_gm_limit_mv = 40
oxide_thickness = "toxe"
model_range = { subcircuit = "sky130_fd_pr__pfet_01v8_hvt", lmin = 0.15, lmax = 100.0, wmin = 0.42, wmax = 100.0, source = "the sizes of this test kit, which probes no bin edge" }
lengths = { width = 1.0, values = [0.15, 0.5, 1.5] }
widths = { length = 0.15, values = [0.65, 1.0, 2.0] }

name = "deck_sky130"
spiceinit = "$PDK_ROOT/sky130A/libs.tech/combined/spinit"
model_folders = ["$PDK_ROOT/sky130A/libs.tech/combined", "$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice"]
geometry_scale = 1e-6

[[corner]]
name = "tt"
models = ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt"
liberty = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"

# One geometry of kits/sky130.toml. The class states a range rather than the
# kit's bins, so that no bin-edge probe adds a device.
[[class]]
name = "nfet_01v8"
polarity = "n"
instance = "X{name} {drain} {gate} {source} {bulk} sky130_fd_pr__nfet_01v8 w={width} l={length}"
vth = "@m.x{name}.msky130_fd_pr__nfet_01v8[vth]"
vth_sign = "magnitude"
rated_supply = 1.8
maximum_gm_limit_mv = 40
model_range = { subcircuit = "sky130_fd_pr__nfet_01v8", lmin = 0.15, lmax = 100.0, wmin = 0.42, wmax = 100.0, source = "stated by this test kit to hold its one geometry" }
lengths = { width = 1.0, values = [0.15] }
widths = { length = 0.15, values = [1.0] }
cells = [[1.0, 0.15]]

name = "garbled"
spiceinit = "../golden/spiceinit"
model_folders = ["."]
geometry_scale = 1e-6 um

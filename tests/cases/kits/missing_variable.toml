name = "missing_variable"
spiceinit = "$UVT_NOKIT_ROOT/spiceinit"

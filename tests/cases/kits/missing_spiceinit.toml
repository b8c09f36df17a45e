name = "missing_spiceinit"
spiceinit = "no_such_spiceinit"

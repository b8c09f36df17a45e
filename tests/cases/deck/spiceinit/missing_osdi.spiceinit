osdi '$UVT_DECK_ROOT/kit_b/device.osdi'

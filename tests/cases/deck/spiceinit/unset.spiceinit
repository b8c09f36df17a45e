setcs sourcepath = ( $sourcepath $UVT_DECK_ROOT/kit_a/models )
osdi '$UVT_DECK_NOT_SET/device.osdi'

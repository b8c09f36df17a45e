* a .spiceinit that names its files through the environment
setcs sourcepath = ( $sourcepath $UVT_DECK_ROOT/$PDK/models )
osdi '$UVT_DECK_ROOT/${PDK}/device.osdi'
*echo $sourcepath $UVT_DECK_NOT_SET

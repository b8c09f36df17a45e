setcs sourcepath = ( $sourcepath kit_a/models )

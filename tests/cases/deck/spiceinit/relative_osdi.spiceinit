osdi 'kit_a/device.osdi'

* {label}
Vgate{index} gate{index} 0 0
Vsense{index} drain drain{index} 0
M{index} drain{index} gate{index} 0 body {model} w={width} l={length}{junction}

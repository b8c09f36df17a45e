* {label}
Rdrive{index} forcep gate{index} {drive}
Vsense{index} drain{index} gate{index} 0
Ibias{index} gate{index} 0 0
{device}


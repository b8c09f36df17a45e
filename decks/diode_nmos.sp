* {label}
Rdrive{index} force gate{index} {drive}
Vsense{index} gate{index} drain{index} 0
Ibias{index} 0 gate{index} 0
{device}


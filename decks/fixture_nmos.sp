* {label}
Voffset{index} offset{index} 0 0
Edrive{index} drive{index} offset{index} force 0 1
Rdrive{index} drive{index} gate{index} {closed}
Ibias{index} 0 gate{index} 0
Rtie{index} gate{index} tie{index} {closed}
Rdrain{index} drainbias tie{index} {open}
Vsense{index} tie{index} drain{index} 0
{device}


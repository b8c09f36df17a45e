* {label}
Voffset{index} supply offset{index} 0
Edrive{index} offset{index} drive{index} force 0 1
Rdrive{index} drive{index} gate{index} {closed}
Ibias{index} gate{index} 0 0
Rtie{index} gate{index} tie{index} {closed}
Rdrain{index} drainbiasp tie{index} {open}
Vsense{index} drain{index} tie{index} 0
{device}


alter rdrive{index} resistance = {drive}
alter rtie{index} resistance = {tie}
alter rdrain{index} resistance = {drain}
alter ibias{index} dc = {current}
alter voffset{index} dc = {offset}
alter edrive{index} gain = {gain}

* card capacitance: small-signal ac at {frequency} Hz, each gate at its own V_GS, drain at {drain} V beyond the first value of its table, bulk at the source, ac source of {drain_excitation} V on the drain
option temp={temperature}
alter vbody dc = 0
alter vindex dc = 0
alter vdrain dc = {drain}
alter vdrain acmag = {drain_excitation}
{gates}
ac lin 1 {frequency} {frequency}

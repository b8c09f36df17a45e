* capacitance: small-signal ac at {frequency} Hz, each gate at its own V_GS, drain {drain_voltage} V and bulk {body_voltage} V from the source, ac source of {gate_excitation} V on the gates and {drain_excitation} V on the drains
option temp={temperature}
alter vsupply dc = {supply}
alter vdrain dc = {drain_voltage}
alter vbody dc = {body_voltage}
alter vforce dc = 0
alter vforce acmag = {gate_excitation}
alter vdrain acmag = {drain_excitation}
{instances}
ac lin 1 {frequency} {frequency}

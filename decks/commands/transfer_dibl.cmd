* transfer_dibl: gate swept from 0 to {end} V in {step} V steps at one drain voltage, {drain_voltage} V from the source
option temp={temperature}
alter vsupply dc = {supply}
alter vdrain dc = {drain_voltage}
alter vbody dc = {body_voltage}
alter vforce dc = 0
{instances}
dc vforce 0 {end} {step}

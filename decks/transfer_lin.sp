* transfer_lin: gate swept from 0 to {end} V in {step} V steps, drain at {drain_voltage} V, source and bulk at 0
option temp={temperature}
alter vsupply dc = {supply}
alter vdrain dc = {drain_voltage}
alter vforce dc = 0
{instances}
dc vforce 0 {end} {step}

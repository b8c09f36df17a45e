* output: each gate held at its own V_GS, drain swept from 0 to {end} V in {step} V steps from the source
option temp={temperature}
alter vsupply dc = {supply}
alter vdrain dc = {drain_voltage}
alter vbody dc = {body_voltage}
alter vforce dc = 0
{instances}
dc vdrain 0 {end} {step}

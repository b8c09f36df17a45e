* body: gate swept from 0 to {end} V in {step} V steps, drain {drain_voltage} V from the source, bulk {body_voltage} V behind the source
option temp={temperature}
alter vsupply dc = {supply}
alter vdrain dc = {drain_voltage}
alter vbody dc = {body_voltage}
alter vforce dc = 0
{instances}
dc vforce 0 {end} {step}

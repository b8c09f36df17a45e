* diode_sweep: gate tied to drain, V_GS of each device at {points} points from its V_GS1 to its V_GS2
option temp={temperature}
alter vsupply dc = {supply}
alter vdrain dc = {drain_voltage}
alter vbody dc = {body_voltage}
alter vforce dc = 0
{instances}
dc vforce 0 {last} 1

* card output: each gate at its own V_GS, bulk V_SB behind the source, drain swept from the source to {end} V in {step} V steps
option temp={temperature}
alter vbody dc = {body}
{gates}
dc vdrain 0 {end} {step}

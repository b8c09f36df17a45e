* card output: each gate at its own V_GS, bulk V_SB behind the source, drain stepped through its values by the index source
option temp={temperature}
alter vbody dc = {body}
alter vdrain dc = 0
alter vdrain acmag = 0
{gates}
dc vindex 0 {last} 1

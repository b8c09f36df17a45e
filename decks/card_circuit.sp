* uvt-kitcheck card circuit {name}, {polarity}-channel, {count} geometries
{card}

* the kit circuit of the same session may have set a scale, and card sizes are in m
.option scale=1
.option reltol=1e-7

* extreme level-3 values can keep the default gmin and source stepping going for minutes, so the counts are fixed
.option itl1=100 itl2=50 gminsteps=10 srcsteps=10

* the index source steps the drain through its table, and Vdrain in series carries the ac excitation
Vindex drainindex 0 0
Bdrain drainfollow 0 V = pwl(V(drainindex){drain_table})
Vdrain drain drainfollow 0
Vbody body 0 0

{instances}
.end

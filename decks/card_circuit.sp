* uvt-kitcheck card circuit {name}, {polarity}-channel, {count} geometries
{card}

* the kit circuit of the same session may have set a scale, and card sizes are in m
.option scale=1
.option reltol=1e-7

Vdrain drain 0 0
Vbody body 0 0

{instances}
.end

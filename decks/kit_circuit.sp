* uvt-kitcheck kit circuit, kit {kit}, corner {corner}
{models}

* at the default reltol of 1e-3 a sweep point may stop 0.1% short in I_D
.option reltol=1e-7

Vforce force 0 0
Vsupply supply 0 {supply}
Vdrain drainbias 0 0
Edrainp drainbiasp 0 supply drainbias 1

* bulk of n-channel devices at -V(body), of p-channel devices at supply + V(body)
Vbody body 0 0
Ebulkn bulkn 0 0 body 1
Ebulkp bulkp supply body 0 1

{instances}
.save all {saves}
.end

* uvt-kitcheck diode circuit, kit {kit}, corner {corner}
{models}

Vforce force 0 0
Vsupply supply 0 {supply}
Eforcep forcep 0 supply force 1

{instances}
.save all {saves}
.end

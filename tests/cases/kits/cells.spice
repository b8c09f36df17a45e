* library cells of the kit tests
.subckt kitcheck_nand2 A B Y VDD VSS
Xn1 Y A mid VSS gap_nmos w=2
+ l=0.1
Xp1 Y A VDD VDD
+ split_nmos w = 2 l = 0.1
Xn2 mid B VSS VSS gap_nmos w=2 l=0.1
Xp2 Y B VDD VDD split_nmos w=2 l=0.1
.ends kitcheck_nand2

.SUBCKT kitcheck_inv A Y VDD VSS
M1 Y A VSS VSS split_nmos w=1 l=0.1
M2 Y A VDD VDD gap_nmos w=1 l=0.1
.ENDS

.subckt kitcheck_resistor A Y
R1 A Y 1k
.ends

.subckt kitcheck_foreign A Y VDD VSS
X1 Y A VSS VSS split_nmos w=1 l=0.1
X2 Y A VDD VDD other_pmos w=1 l=0.1
.ends

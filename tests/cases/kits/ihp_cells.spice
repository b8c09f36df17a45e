* ihp-sg13g2 cells of the kit tests, sized as sg13g2_stdcell.spice sizes them

* 0.298 um over two fingers is 0.149 um a finger, 1 nm below the narrowest that cornerMOSlv.lib states
.subckt ihp_narrow_fingers Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=298.00n l=130.00n ng=2 m=1
.ends

* two fingers inside the range, for a class whose instance takes no finger count
.subckt ihp_two_fingers Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=1.48u l=130.00n ng=2 m=1
.ends

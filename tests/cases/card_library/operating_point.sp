* one operating point of a card loaded from a card library
.lib {library} {corner}
Vd d 0 0.1
Vg g 0 1.2
Vb b 0 0
M1 d g 0 b {model} w=0.65u l=0.15u
.control
op
print -i(vd)
.endc
.end

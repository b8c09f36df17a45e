* bins that meet at an edge, bins with a gap between them, and a bin that spans the edge of another
.subckt split_nmos d g s b
.model split_nmos.0 nmos level=54 lmin=1e-07 lmax=5e-07 wmin=1e-06 wmax=3e-06
.model split_nmos.1 nmos level=54 lmin=1e-07 lmax=5e-07 wmin=3e-06 wmax=1e-05
.model split_nmos.2 nmos level=54
+ lmin=5e-07 lmax=5e-06
+ wmin=1e-06 wmax=1e-05
.ends split_nmos

.subckt gap_nmos d g s b
.model gap_nmos.0 nmos level=54 lmin=1e-07 lmax=5e-07 wmin=1e-06 wmax=1e-05
.model gap_nmos.1 nmos level=54 lmin=6e-07 lmax=5e-06 wmin=1e-06 wmax=1e-05
.ends gap_nmos

.subckt span_nmos d g s b
.model span_nmos.0 nmos level=54 lmin=1e-07 lmax=5e-06 wmin=1e-06 wmax=1e-05
.model span_nmos.1 nmos level=54 lmin=1e-07 lmax=5e-07 wmin=1e-06 wmax=1e-05
.ends span_nmos

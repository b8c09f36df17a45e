* short and long bins of one nmos, sharing the 1 um length edge
.subckt small_nmos d g s b
.model small_nmos.0 nmos level=54 lmin=1e-07 lmax=1e-06 wmin=1e-06 wmax=1e-05
.model small_nmos.1 nmos level=54
+ lmin=1e-06 lmax=1e-05
+ wmin=1e-06 wmax=1e-05
.ends small_nmos

.subckt partial_nmos d g s b
.model partial_nmos.0 nmos level=54 lmin=1e-07 lmax=1e-06
.ends partial_nmos

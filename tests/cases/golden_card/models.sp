* the golden level-3 card: NSUB gives GAMMA and PHI, TNOM is the corner's temperature, and the
* overlaps give the capacitance terms something to fit
.model golden_card_nmos nmos level=3
+ vto=0.6 kp=150e-6 theta=0.15 eta=0.08 delta=0.8 xj=0.15e-6
+ vmax=1.2e5 kappa=0.4 nfs=5e11 ld=30e-9 wd=40e-9
+ nsub=3e17 tox=5e-9 tnom=25
+ cgso=2.5e-10 cgdo=2.5e-10 cgbo=1e-10

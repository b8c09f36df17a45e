.model lambda_nmos nmos level=1 vto=0.5 kp=100u lambda=0.05 gamma=0 phi=0.7 tnom=25
.model theta_nmos nmos level=3 vto=0.5 kp=100u theta=0.2 kappa=0 eta=0 delta=0 vmax=0 nfs=0 gamma=0 phi=0.7 tnom=25
.model body_nmos nmos level=3 vto=0.5 kp=100u gamma=0.5 phi=0.7 theta=0.2 kappa=0 eta=0 delta=0 vmax=0 nfs=0 tnom=25

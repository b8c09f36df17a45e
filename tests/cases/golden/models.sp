.model golden_nmos nmos level=1 vto=0.5 kp=100u lambda=0 gamma=0 phi=0.7 tnom=25
.model golden_pmos pmos level=1 vto=-0.5 kp=40u lambda=0 gamma=0 phi=0.7 tnom=25

.subckt ptop a o
X1 a 0 o n 0 route
.ends

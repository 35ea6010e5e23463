* Made-up resistor of three kinds
.subckt probe a b l=1
+ w=1
.param head = {size*10}
r1 a m flat r = {head}
r2 m n flat r = {1k*l*(1+abs(v(m,n))*0.1)}
r3 n b r = {l*1meg*(1+abs(v(n,b)))} tc1 = 1e-3 tnom = 25
.model flat r tc1 = 2e-3 tc2 = 1e-6 tnom = 30
.ends probe

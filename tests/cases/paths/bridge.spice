* Unbalanced bridge from the port (a) to the emitter (d)
.subckt bridge E1 B C
Rab E1 E1__b 10
Rac E1 E1__c 20
Rbd E1__b E1__t1 20
Rcd E1__c E1__t1 10
Rbc E1__b E1__c 10
X1 C B E1__t1 sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends bridge

* Stand-in converter input stage for the A2 loop bench, a stand-in with its phase margin just over 60 deg
* Three poles: f1, f2 and node A's, set by ro and every capacitance on A (co, the gate cg, the
* bench's 100 fF of wiring)

.subckt standin_sense d g s b
Esense d s g s 1
.ends standin_sense

.subckt standin_gate d g s b cg=0
Cgate g s {cg}
Rdrain d s 1e6
.ends standin_gate

.subckt vfc_input VDD VSS VIN pbias CHG DIS vcap vmid
.param gain=100 f1=1e3 f2=4.5e5 ro=1e6 co=0.159e-12 cg=0.318e-12

* Halve VIN, draw a supply current and give the nodes G and T that the bench names
Evmid vmid VSS VIN VSS 0.5
Isupply VDD VSS 1e-6
Rgate G VSS 1e6
Rtail T VSS 1e6

* Sense A on the gates, one of which carries cg
XMB_0 sense A VSS VSS standin_sense
XMB_1 load A VSS VSS standin_gate cg={cg}

* Amplify the error into the first pole
Gone VSS n1 vmid sense {gain/1e6}
Rone n1 VSS 1e6
Cone n1 VSS {1/(2*3.141592653589793*f1*1e6)}

* Add the second pole
Etwo drive2 VSS n1 VSS 1
Rtwo drive2 n2 1e6
Ctwo n2 VSS {1/(2*3.141592653589793*f2*1e6)}

* Drive A, whose capacitance sets the third pole
Gthree VSS A n2 VSS {1/ro}
Rout A VSS {ro}
Cout A VSS {co}
.ends vfc_input

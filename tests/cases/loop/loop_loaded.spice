* Stand-in reference pair, a three-pole loop whose gates add twice O1's own capacitance
* Its DC point sits just inside the bottom of VBG1 and the top of VBG2

.subckt standin_sense d g s b
Esense d s g s 1
.ends standin_sense

.subckt standin_gate d g s b cg=0
Cgate g s {cg}
Rdrain d s 1e6
.ends standin_gate

.subckt refpair VDD VSS VBG1 VBG2 pbias
.param gain=100 f1=1e3 f2=4e5 ro=1e6 co=0.159e-12 cg=0.318e-12
.param full1=1.11 full2=0.89 idd=1e-6

* Hold the references and the supply current
Vone VBG1 VSS {full1}
Vtwo VBG2 VSS {full2}
Isupply VDD VSS {idd}
Vref ref VSS 1

* Take pbias from the gates, and load the gates with cg
XMN2_0 pbias O1 VSS VSS standin_sense
XMN3_0 pcas O1 VSS VSS standin_gate cg={cg}

* Invert with the loop's gain into the first pole
Gone n1 VSS pbias ref {gain/1e6}
Rone n1 VSS 1e6
Cone n1 VSS {1/(2*3.141592653589793*f1*1e6)}

* Add the second pole
Etwo drive2 VSS n1 VSS 1
Rtwo drive2 n2 1e6
Ctwo n2 VSS {1/(2*3.141592653589793*f2*1e6)}

* Drive O1, whose own capacitance sets the third pole
Gthree VSS O1 n2 VSS {1/ro}
Rout O1 VSS {ro}
Cout O1 VSS {co}
.ends refpair

Ideal triangle oscillator with unequal charge and discharge currents

* Build the oscillator from ideal elements, since only the period arithmetic is studied
.subckt osc vcap ic=5u id=5u
cvcap vcap 0 10p ic=0.72
bcur 0 vcap i = v(dis) > 0.5 ? -id : ic
vone one 0 1
sdis one dis vcap 0 window
rdis dis 0 1meg
.ends

* Switch at 1.22 V rising and 0.72 V falling
.model window sw vt=0.97 vh=0.25 ron=1 roff=1e12

* Set equal currents, 1 % equal and opposite, and 1 % low discharge only
xnom nom osc ic=5u id=5u
xopp opp osc ic=5.05u id=4.95u
xone one osc ic=5u id=4.95u

.control
set num_threads=1

* Measure five periods after the first
tran 0.1n 16u 0 0.02n uic
meas tran tnom trig v(nom) val=0.97 rise=2 targ v(nom) val=0.97 rise=7
meas tran topp trig v(opp) val=0.97 rise=2 targ v(opp) val=0.97 rise=7
meas tran tone trig v(one) val=0.97 rise=2 targ v(one) val=0.97 rise=7
let pnom = 1e6*tnom/5
let popp = 1e6*topp/5
let pone = 1e6*tone/5
let dopp = 100*(topp/tnom - 1)
let done = 100*(tone/tnom - 1)
echo "period (us): equal $&pnom, opposite $&popp, one-sided $&pone"
echo "change (%): opposite $&dopp, one-sided $&done"
.endc
.end

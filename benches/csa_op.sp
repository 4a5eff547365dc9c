lufen-charge csa_op: operating point of the CSA devices
.include spice/frontend.spice
.include spice/shaper.spice

Csensor in 0 2p
Cpad out 0 10p
Vdd vdd 0 {vdd}
Vmon vdd imon 0
xfe vdd 0 in out imon frontend

.control
op
let iref = i(vmon)
echo "iref $&iref" > bench.txt

* cascode gates and the high-impedance node
echo "vpc $&v(xfe.xcsa.vpc)" > csa_levels.txt
echo "vcas $&v(xfe.xcsa.vcas)" >> csa_levels.txt
echo "hz $&v(xfe.xcsa.hz)" >> csa_levels.txt

* PROBES: lufen.csa_op puts one line for each finger of each CSA device here
.endc
.end

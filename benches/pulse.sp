lufen-charge pulse: 10 fC event, gain and peaking time at the pad
.include spice/frontend.spice
.include spice/shaper.spice

* sensor, event and pad
* Collected electrons arrive at in, so the conventional current leaves in. The 10 ns event has
* 1 ns edges and its charge centroid at t_event.
* The run stops 3 us after the event, past the peak and the CSA step's fit window (2 us).
.param charge=10f t_event=0.6u stop=3.6u
.csparam charge={charge}
.csparam t_event={t_event}
.csparam stop={stop}
Csensor in 0 2p
Ievent in 0 PULSE(0 {charge/10n} {t_event-5.5n} 1n 1n 9n 1)
Cpad out 0 10p

Vdd vdd 0 {vdd}
Vmon vdd imon 0
xfe vdd 0 in out imon frontend

.save v(out) v(xfe.sh_out) v(xfe.csa_out) i(vmon) v(vdd) i(vdd)

.control
set wr_singlescale
set wr_vecnames
op
let iref = i(vmon)
let supply = v(vdd)
echo "iref $&iref" > bench.txt
echo "vdd $&supply" >> bench.txt
echo "charge $&charge" >> bench.txt
echo "t_event $&t_event" >> bench.txt

let step = stop / 1800
tran 0.5n $&stop 0 $&step
wrdata pulse.txt v(out) v(xfe.sh_out) v(xfe.csa_out) i(vdd)
.endc
.end

lufen-charge recovery: return to the baseline after a 50 fC event
.include spice/frontend.spice
.include spice/shaper.spice

* sensor, event and pad
* The residue is read from 12 to 60 us after the event.
.param charge=50f t_event=0.6u stop=61u
.csparam t_event={t_event}
.csparam stop={stop}
Csensor in 0 2p
Ievent in 0 PULSE(0 {charge/10n} {t_event-5.5n} 1n 1n 9n 1)
Cpad out 0 10p

Vdd vdd 0 {vdd}
Vmon vdd imon 0
xfe vdd 0 in out imon frontend

.save v(out) i(vmon)

.control
set wr_singlescale
set wr_vecnames
op
let iref = i(vmon)
echo "iref $&iref" > bench.txt
echo "t_event $&t_event" >> bench.txt

let step = stop / 2000
tran 2n $&stop 0 $&step
wrdata recovery.txt v(out)
.endc
.end

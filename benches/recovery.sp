lufen-charge recovery: return to the baseline after a 50 fC event
.include spice/frontend.spice
.include spice/shaper.spice

* sensor, event and pad
.param charge=50f t_event=2u
.csparam t_event={t_event}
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

tran 2n 64u 0 10n
wrdata recovery.txt v(out)
.endc
.end

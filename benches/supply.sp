lufen-charge supply: pad response to a 10 mV supply step, pad over VDD from 1 kHz to 10 MHz, and at DC
.include spice/frontend.spice
.include spice/shaper.spice

* A 10 ns edge on the supply, 10 mV high, at t_step; the charge event of the second run has the
* same timing as the pulse bench, for the pad gain at this operating point.
.param charge=10f t_event=2u t_step=2u step=10m
.csparam charge={charge}
.csparam t_event={t_event}
.csparam t_step={t_step}
.csparam step={step}
.csparam supply={vdd}
Csensor in 0 2p
Ievent in 0 PULSE(0 0 {t_event-5.5n} 1n 1n 9n 1)
Cpad out 0 10p

Vdd vdd 0 PWL(0 {vdd} {t_step} {vdd} {t_step+10n} {vdd+step}) ac 1
Vmon vdd imon 0
xfe vdd 0 in out imon frontend

.save v(out) i(vmon) v(vdd)

.control
set wr_singlescale
set wr_vecnames
op
let iref = i(vmon)
echo "iref $&iref" > bench.txt
echo "vdd $&supply" >> bench.txt
echo "charge $&charge" >> bench.txt
echo "t_event $&t_event" >> bench.txt
echo "t_step $&t_step" >> bench.txt
echo "step $&step" >> bench.txt

* pad over VDD, wider than the 100 kHz to 1 MHz figure for the rejection curve
ac dec 20 1k 10meg
wrdata supply_ac.txt v(out)
destroy

* baseline over VDD, read at 1 Hz once 10 mHz and 100 mHz agree with it
ac dec 1 10m 1
wrdata supply_dc.txt v(out) v(vdd)
destroy

* supply step, no event
tran 0.5n 10u 0 1n
wrdata supply_step.txt v(out) v(vdd)
destroy

* event, steady supply
let level = charge / 10n
let start = t_event - 5.5n
alter @vdd[pwl] = [ 0 $&supply 1 $&supply ]
alter @ievent[pulse] = [ 0 $&level $&start 1n 1n 9n 1 ]
tran 0.5n 8u 0 2n
wrdata supply_pulse.txt v(out)
.endc
.end

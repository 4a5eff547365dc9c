lufen-charge startup: reference current, start-up release and the charge loop's rest after 10 us and 1 ms supply ramps
.include spice/frontend.spice
.include spice/shaper.spice

.param ramp_fast=10u ramp_slow=1m stop_fast=300u stop_slow=1.3m settle=50u
.csparam supply={vdd}
.csparam ramp_slow={ramp_slow}
.csparam stop_fast={stop_fast}
.csparam stop_slow={stop_slow}
.csparam settle={settle}
Vdd vdd 0 PWL(0 0 {ramp_fast} {vdd})
Vmon vdd imon 0
xfe vdd 0 in out imon frontend
Csensor in 0 2p
Cpad out 0 10p

.save i(vmon) v(xfe.xbias.kick_p) v(xfe.xbias.kick_n) v(in)

.control
set wr_singlescale
set wr_vecnames
* RK in the bias cell, nominal; it moves by about 10% over the corners
echo "kick_sense_ohm 39.1e3" > bench.txt
echo "fast_stop $&stop_fast" >> bench.txt
echo "slow_stop $&stop_slow" >> bench.txt
echo "settle_window $&settle" >> bench.txt

* The step cap is a fixed share of each run, so the 1 ms ramp costs no more steps than the fast one.
let step = stop_fast / 4000
tran $&step $&stop_fast 0 $&step uic
wrdata startup_fast.txt i(vmon) v(xfe.xbias.kick_p) v(xfe.xbias.kick_n) v(in)
destroy

alter @vdd[pwl] = [ 0 0 $&ramp_slow $&supply ]
let step = stop_slow / 4000
tran $&step $&stop_slow 0 $&step uic
wrdata startup_slow.txt i(vmon) v(xfe.xbias.kick_p) v(xfe.xbias.kick_n) v(in)
.endc
.end

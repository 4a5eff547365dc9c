lufen-charge power: supply power at rest and pad settling, from a transient that starts at a supply ramp
.include spice/frontend.spice
.include spice/shaper.spice

* The ramp starts at 0. The pad reaches 1 mV of its baseline after about 1.8 ms at slow_cold, where
* vrefs settles with about 270 us, so the run lasts 3 ms to leave the quiet window settled.
.param ramp=10u stop=3m quiet=100u
.csparam supply={vdd}
.csparam stop={stop}
.csparam quiet={quiet}
Vdd vdd 0 PWL(0 0 {ramp} {vdd})
Vmon vdd imon 0
xfe vdd 0 in out imon frontend
Csensor in 0 2p
Cpad out 0 10p

.save i(vdd) i(vmon) v(out)

.control
set wr_singlescale
set wr_vecnames
let step = stop / 10000
let quiet_start = stop - quiet
echo "vdd $&supply" > bench.txt
echo "quiet_start $&quiet_start" >> bench.txt
echo "quiet_stop $&stop" >> bench.txt
tran $&step $&stop 0 $&step uic
wrdata power.txt i(vdd) i(vmon) v(out)
.endc
.end

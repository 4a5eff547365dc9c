lufen-charge model_csa: charge gain, loop and swing of the CSA in the channel
.include spice/frontend.spice
.include spice/shaper.spice

* sensor, event and pad
* The event is small enough to stay linear. The step's flat top, 50 to 100 ns after it, is the
* charge gain; the line has carried almost none of the charge back by then, and the run stops.
.param charge=10f t_event=0.35u stop=0.5u
.csparam charge={charge}
.csparam t_event={t_event}
.csparam stop={stop}
Csensor in 0 2p
Ievent in 0 PULSE(0 {charge/10n} {t_event-5.5n} 1n 1n 9n 1) ac 1
* slow ramp through a sense source, one way in each run
Iramp in ramp PWL(0 0 5u 0 505u 100n)
Vramp ramp 0 0
Cpad out 0 10p

Vdd vdd 0 {vdd}
Vmon vdd imon 0
xfe vdd 0 in out imon frontend

.save v(in) v(xfe.csa_out) i(vmon) i(vramp)

.control
set wr_singlescale
set wr_vecnames
op
let iref = i(vmon)
let rest_in = v(in)
let rest_csa = v(xfe.csa_out)
echo "iref $&iref" > bench.txt
echo "charge $&charge" >> bench.txt
echo "t_event $&t_event" >> bench.txt
echo "rest_in $&rest_in" >> bench.txt
echo "rest_csa $&rest_csa" >> bench.txt

* loop: amplifier gain and input capacitance from the current into in
ac dec 20 10 100meg
wrdata csa_ac.txt v(in) v(xfe.csa_out)

* small step
let step = stop / 1000
tran 0.2n $&stop 0 $&step
wrdata csa_step.txt v(xfe.csa_out)

* swing and Rf at DC: ramps slow against the line, each from rest in a run of its own
* A DC sweep here can leave the bias unstarted, so the ramps run in transients after the op. Once
* clipped, the input holds charge for hundreds of microseconds, so the two ways are run apart.
* A 2 us step cap once stopped the upward ramp at slow_cold where the CSA clips, so the cap is 0.5 us.
alter @ievent[pulse] = [ 0 0 0 1n 1n 9n 1 ]
tran 1u 505u 0 0.5u
wrdata csa_up.txt v(xfe.csa_out) i(vramp)
alter @iramp[pwl] = [ 0 0 5u 0 305u -60n ]
tran 1u 305u 0 0.5u
wrdata csa_down.txt v(xfe.csa_out) i(vramp)
.endc
.end

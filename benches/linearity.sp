lufen-charge linearity: nine events from 0.5 to 50 fC
.include spice/frontend.spice
.include spice/shaper.spice

* sensor, event and pad
* Conventional current leaves in; each event lasts 10 ns with 1 ns edges, centred on t_event.
* The run stops 3 us after the event, past the peak and the CSA step's fit window (2 us).
.param t_event=0.6u stop=3.6u
.csparam t_event={t_event}
.csparam stop={stop}
Csensor in 0 2p
Ievent in 0 PULSE(0 0 {t_event-5.5n} 1n 1n 9n 1)
Cpad out 0 10p

Vdd vdd 0 {vdd}
Vmon vdd imon 0
xfe vdd 0 in out imon frontend

.save v(out) v(xfe.sh_out) v(xfe.csa_out) i(vmon) v(vdd)

.control
set wr_singlescale
set wr_vecnames
compose charges values 0.5e-15 1e-15 2e-15 5e-15 10e-15 20e-15 30e-15 40e-15 50e-15
let start = t_event - 5.5n
let step = stop / 720
op
let iref = i(vmon)
let supply = v(vdd)
echo "iref $&iref" > bench.txt
echo "vdd $&supply" >> bench.txt
echo "t_event $&t_event" >> bench.txt

foreach index 0 1 2 3 4 5 6 7 8
  let charge = const.charges[$index]
  let level = charge / 10n
  echo "charge $&charge" >> bench.txt
  alter @ievent[pulse] = [ 0 $&level $&const.start 1n 1n 9n 1 ]
  tran 0.5n $&stop 0 $&step
  wrdata linearity_{$index}.txt v(out) v(xfe.sh_out) v(xfe.csa_out)
  destroy
end
.endc
.end

lufen-charge noise: ENC estimate from .noise at the pad over the gain of a 10 fC pulse
.include spice/frontend.spice
.include spice/shaper.spice

* sensor, event and pad
* The pulse run stops 3 us after the event, past the peak.
.param charge=10f t_event=0.6u stop=3.6u
.csparam charge={charge}
.csparam t_event={t_event}
.csparam stop={stop}
Csensor in 0 2p
Ievent in 0 PULSE(0 {charge/10n} {t_event-5.5n} 1n 1n 9n 1) ac 1
Cpad out 0 10p

Vdd vdd 0 {vdd}
Vmon vdd imon 0
xfe vdd 0 in out imon frontend

* a lone rhigh leg, to hold its noise against 4kT/R
Icheck 0 rcheck dc 0 ac 1
XRcheck rcheck 0 0 rhigh w=0.5e-6 l=123.4e-6 m=1 b=0
Btemperature temperature 0 V=temper

.control
set wr_singlescale
set wr_vecnames
op
let iref = i(vmon)
let tempc = v(temperature)
echo "iref $&iref" > bench.txt
echo "charge $&charge" >> bench.txt
echo "t_event $&t_event" >> bench.txt
echo "temp $&tempc" > rhigh_check.txt

* channel noise at the pad, same operating point
* The spectra of every device are written and integrated afterwards, because ngspice's own
* integrated totals per device (noise2) disagree with their spectra by up to a factor of four.
noise v(out) ievent dec 20 1 100meg 1
setplot noise1
set filetype=ascii
write noise.raw

* lone rhigh
noise v(rcheck) icheck lin 2 100k 200k
setplot noise3
let density = onoise_spectrum[0]
echo "density $&density" >> rhigh_check.txt
ac lin 1 100k 100k
let resistance = mag(v(rcheck))
echo "resistance $&resistance" >> rhigh_check.txt

* gain of a 10 fC pulse
save v(out)
let step = stop / 1800
tran 0.5n $&stop 0 $&step
wrdata noise_pulse.txt v(out)
.endc
.end

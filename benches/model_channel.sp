lufen-charge model_channel: the Verilog-A model with the sensor, a 10 fC event, 50 fC and .noise
* The bench puts the model's instance line with its fitted parameters at the MODEL mark.
.param charge=10f t_event=2u
.csparam charge={charge}
.csparam t_event={t_event}
Csensor in 0 2p
Ievent in 0 PULSE(0 {charge/10n} {t_event-5.5n} 1n 1n 9n 1) ac 1
Cpad out 0 10p
.model channel lufen_charge
* MODEL: the channel's instance, Nchannel in out 0 channel with its parameters

.control
set wr_singlescale
set wr_vecnames
op
echo "charge $&charge" > bench.txt
echo "t_event $&t_event" >> bench.txt
tran 0.5n 8u 0 2n
wrdata model_pulse.txt v(out) nchannel#csa

noise v(out) ievent dec 20 1 100meg 1
setplot noise1
set filetype=ascii
write model_noise.raw onoise_spectrum

alterparam charge=50f
reset
tran 2n 64u 0 10n
wrdata model_recovery.txt v(out)
.endc
.end

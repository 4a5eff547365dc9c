lufen-charge power: supply current of each block at rest and pad settling, from a transient that starts at a supply ramp
* The ramp starts at 0. The pad reaches 1 mV of its baseline after about 1.8 ms at slow_cold, where
* vrefs settles with about 270 us, so the run lasts 3 ms to leave the quiet window settled.
.param ramp=10u stop=3m quiet=100u
.csparam supply={vdd}
.csparam stop={stop}
.csparam quiet={quiet}

* The channel is written out block by block, each block fed through a 0 V source of its own. imon
* is tied to the bias block's supply, as the pin is tied to vdd in use.
Vdd vdd 0 PWL(0 0 {ramp} {vdd})
Vbias vdd vdd_bias 0
Vmon vdd_bias imon 0
Vcsa vdd vdd_csa 0
Vamp vdd vdd_amp 0
Vbuf vdd vdd_buf 0
xbias vdd_bias 0 imon ib_csa ib_shp ib_buf vrefs bias
xcsa vdd_csa 0 in csa_out ib_csa csa
xfb in csa_out 0 fbnet
xguard csa_out 0 ddnwpsub w=29.6e-6 l=130e-6
xnet csa_out sum sh_out 0 shaper_net
xamp vdd_amp 0 vrefs sum sh_out ib_shp shaper_amp
xbuf vdd_buf 0 sh_out out ib_buf buffer
Csensor in 0 2p
Cpad out 0 10p

.save i(vdd) i(vbias) i(vmon) i(vcsa) i(vamp) i(vbuf) v(out)

.control
set wr_singlescale
set wr_vecnames
let step = stop / 4000
let quiet_start = stop - quiet
echo "vdd $&supply" > bench.txt
echo "quiet_start $&quiet_start" >> bench.txt
echo "quiet_stop $&stop" >> bench.txt
tran $&step $&stop 0 $&step uic
wrdata power.txt i(vdd) i(vbias) i(vmon) i(vcsa) i(vamp) i(vbuf) v(out)
.endc
.end

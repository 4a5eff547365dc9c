lufen-charge shaper_loop: shaper op-amp phase margin in the whole channel, probe at its output
.include spice/shaper.spice

* The op-amp output (probe_driver) is split from its feedback network, the buffer and the pad
* (probe_load); the CSA, fbnet, sensor and bias stay in place.
Vdd vdd 0 {vdd}
Vmon vdd imon 0
xbias vdd 0 imon ib_csa ib_shp ib_buf vrefs bias
xcsa vdd 0 in csa_out ib_csa csa
xfb in csa_out 0 fbnet
xguard csa_out 0 ddnwpsub w=29.6e-6 l=130e-6
xnet csa_out sum probe_load 0 shaper_net
xamp vdd 0 vrefs sum probe_driver ib_shp shaper_amp
Vprobe probe_load probe_driver dc 0 ac 0
Iprobe 0 probe_driver dc 0 ac 0
xbuf vdd 0 probe_load out ib_buf buffer
Csensor in 0 2p
Cpad out 0 10p

.save v(probe_driver) v(probe_load) i(vprobe) i(vmon)

.control
set wr_singlescale
set wr_vecnames
op
let iref = i(vmon)
echo "iref $&iref" > bench.txt

alter vprobe ac = 1
alter iprobe ac = 0
ac dec 20 1k 1g
wrdata shaper_loop_v.txt v(probe_driver) v(probe_load)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 20 1k 1g
wrdata shaper_loop_i.txt i(vprobe)
.endc
.end

lufen-charge core_loop: charge-loop phase margin of the drawn CSA and fbnet alone
* The bias cell feeds the core and the shaper loads it, both from their schematics; the probe breaks
* the loop between the CSA output (probe_driver) and what it drives (probe_load).
.include build/netlist/bias.spice
.include build/netlist/shaper_net.spice
.include build/netlist/shaper_amp.spice
.include spice/shaper.spice

Vdd vdd 0 {vdd}
Vmon vdd imon 0
xbias vdd 0 imon ib_csa ib_shp ib_buf vrefs bias
xcsa vdd 0 in probe_driver ib_csa csa
Vprobe probe_load probe_driver dc 0 ac 0
Iprobe 0 probe_driver dc 0 ac 0
xfb in probe_load 0 fbnet
xguard probe_load 0 ddnwpsub w=29.6e-6 l=130e-6
xshaper vdd 0 probe_load sh_out vrefs ib_shp shaper
Csensor in 0 2p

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
wrdata core_loop_v.txt v(probe_driver) v(probe_load)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 20 1k 1g
wrdata core_loop_i.txt i(vprobe)
.endc
.end

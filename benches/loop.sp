lufen-charge loop: charge-loop phase margin at the CSA output, and the CSA step with and without the sensor
.include spice/shaper.spice

* The channel is written out block by block so that the probe can break the loop between the CSA
* output (probe_driver) and everything it drives (probe_load).
Vdd vdd 0 {vdd}
Vmon vdd imon 0
xbias vdd 0 imon ib_csa ib_shp ib_buf vrefs bias
xcsa vdd 0 in probe_driver ib_csa csa
Vprobe probe_load probe_driver dc 0 ac 0
Iprobe 0 probe_driver dc 0 ac 0
xfb in probe_load 0 fbnet
xguard probe_load 0 ddnwpsub w=29.6e-6 l=130e-6
xshaper vdd 0 probe_load sh_out vrefs ib_shp shaper
xbuf vdd 0 sh_out out ib_buf buffer
Csensor in 0 2p
Cpad out 0 10p

* The 10 ns event with 1 ns edges is zero in the ac runs. In the transients both probe sources are
* 0 V and 0 A, so the loop is closed. They stop once the flat top, 50 to 100 ns after the event,
* is in.
.param charge=10f event_start=0.35u stop=0.5u
.csparam event_start={event_start}
.csparam event_end={event_start+11n}
.csparam stop={stop}
Ievent in 0 PULSE(0 {charge/10n} {event_start} 1n 1n 9n 1)

.save v(probe_driver) v(probe_load) i(vprobe) i(vmon)

.control
set wr_singlescale
set wr_vecnames
let step = stop / 500
op
let iref = i(vmon)
echo "iref $&iref" > bench.txt
echo "event_start $&event_start" >> bench.txt
echo "event_end $&event_end" >> bench.txt

foreach case sensor bare
  alter vprobe ac = 1
  alter iprobe ac = 0
  ac dec 20 1k 1g
  wrdata loop_{$case}_v.txt v(probe_driver) v(probe_load)
  alter vprobe ac = 0
  alter iprobe ac = 1
  ac dec 20 1k 1g
  wrdata loop_{$case}_i.txt i(vprobe)
  alter csensor 1e-18
end

* CSA step, bare first, as the sensor is still off
tran 1n $&stop 0 $&step
wrdata loop_bare_step.txt v(probe_driver)
alter csensor 2p
tran 1n $&stop 0 $&step
wrdata loop_sensor_step.txt v(probe_driver)
.endc
.end

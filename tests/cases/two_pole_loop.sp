two-pole loop with a known phase margin of 45 degrees
* The amplifier has 1e5 at DC and poles at 141.4 Hz and 10 MHz, so its unity crossing sits on the
* second pole. The probe breaks the loop between the driver (probe_driver) and its load.
Eamp first 0 0 probe_load 1e5
Rfirst first firstpole 1k
Cfirst firstpole 0 {1/(2*3.14159265358979*1e3*141.421)}
Ebuffer second 0 firstpole 0 1
Rsecond second secondpole 1k
Csecond secondpole 0 {1/(2*3.14159265358979*1e3*10e6)}
Edriver probe_driver_int 0 secondpole 0 1
Rout probe_driver_int probe_driver 1
Vprobe probe_load probe_driver dc 0 ac 0
Iprobe 0 probe_driver dc 0 ac 0
Rload probe_load 0 1e9
.control
set wr_singlescale
set wr_vecnames
alter vprobe ac = 1
alter iprobe ac = 0
ac dec 40 1 1g
wrdata two_pole_v.txt v(probe_driver) v(probe_load)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 1 1g
wrdata two_pole_i.txt i(vprobe)
echo "iref 1" > bench.txt
.endc
.end

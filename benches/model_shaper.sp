lufen-charge model_shaper: transfer and swing of the shaper and the buffer
.include spice/shaper.spice

* The channel is built from its cells so that a source can break csa_out from the shaper input.
* The CSA holds csa_out at rest, and the source adds its AC or DC on top.
Csensor in 0 2p
Cpad out 0 10p
Vdd vdd 0 {vdd}
Vmon vdd imon 0
xbias vdd 0 imon ib_csa ib_shp ib_buf vrefs bias
xcsa vdd 0 in csa_out ib_csa csa
xfb in csa_out 0 fbnet
xguard csa_out 0 ddnwpsub w=29.6e-6 l=130e-6
Vbreak sh_in csa_out dc 0 ac 1
xshaper vdd 0 sh_in sh_out vrefs ib_shp shaper
xbuf vdd 0 sh_out out ib_buf buffer

.save v(sh_in) v(sh_out) v(out) i(vmon)

.control
set wr_singlescale
set wr_vecnames
op
let iref = i(vmon)
let rest_sh = v(sh_out)
let rest_out = v(out)
echo "iref $&iref" > bench.txt
echo "rest_sh $&rest_sh" >> bench.txt
echo "rest_out $&rest_out" >> bench.txt

ac dec 20 100 100meg
wrdata shaper_ac.txt v(sh_in) v(sh_out) v(out)

* swing of sh_out and the pad, both ways from rest, far enough for a shaper of half the gain, whose
* output rests 0.2 to 0.57 V under VDD
dc Vbreak 0 4.8 0.06
wrdata shaper_down.txt v(sh_out) v(out)
dc Vbreak 0 -2.4 -0.03
wrdata shaper_up.txt v(sh_out) v(out)
.endc
.end

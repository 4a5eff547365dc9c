* lufen-charge channel

.subckt frontend vdd vss in out imon
xbias vdd vss imon ib_csa ib_shp ib_buf vrefs bias
xcsa vdd vss in csa_out ib_csa csa
xfb in csa_out vss fbnet
xshaper vdd vss csa_out sh_out vrefs ib_shp shaper
xbuf vdd vss sh_out out ib_buf buffer
.ends frontend

* lufen-charge channel

.subckt frontend vdd vss in out imon
xbias vdd vss imon ib_csa ib_shp ib_buf vrefs bias
xcsa vdd vss in csa_out ib_csa csa
xfb in csa_out vss fbnet
xshaper vdd vss csa_out sh_out vrefs ib_shp shaper

* Magic's extraction gives the NWell no capacitance to the substrate, so the guard well under the
* 28 legs of fbnet (29.6 x 130 um as drawn) is added here with the kit's well diode, 0.35 pF at rest.
xguard csa_out vss ddnwpsub w=29.6e-6 l=130e-6
xbuf vdd vss sh_out out ib_buf buffer
.ends frontend

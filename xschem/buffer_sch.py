"""Types out xschem/buffer.sch: python3 buffer_sch.py buffer.sch"""

from schematic import Schematic

sheet = Schematic([("iopin", "vdd"), ("iopin", "vss"), ("ipin", "in"), ("opin", "out"), ("iopin", "ib")],
                  "buffer_sch.py")
text, title, nmos, pmos = sheet.text, sheet.title, sheet.nmos, sheet.pmos

# sink bias
X0, Y0 = 0, -300
title("sink bias from ib", X0 - 40, Y0 - 120)
text("Noise on the sink's gate reaches the pad scaled by gm of the sink over gm of the follower,\n"
     "about 0.6, so we filter nbf. What is left is the filter's kT/C, about 15 uV at the pad.", X0 - 40, Y0 - 90)
pmos("MP1", X0, Y0, "ib", "ib", "vdd", "vdd", "16u", "8u", 4, "16/8 um: long, so the sink bias carries little flicker")
pmos("MP2", X0, Y0 + 120, "nb", "ib", "vdd", "vdd", "16u", "8u", 4, "copy of MP1 into MN1")
nmos("MN1", X0, Y0 + 240, "nb", "nb", "vss", "vss", "20u", "4u", 2, "20/4 um: unit of the sink, same L and finger width")
sheet.resistor("rhigh", "RB", X0 + 420, Y0 + 120, "nb", "nbf", "vss", "0.5e-6", "123.4e-6",
               "one rhigh leg, 0.4 MOhm: moderate,\nbecause the sink has 560 um2 of gate")
sheet.mim("CB", X0 + 420, Y0 + 260, "nbf", "vss", 57.7, "5 pF, with the sink's own 2.8 pF\nof gate the corner is near 50 kHz")

# filter
X1, Y1 = 900, -300
title("op-amp output filter", X1 - 40, Y1 - 120)
text("The pole near 1.5 MHz cuts the op-amp's own noise above the shaper band and keeps\n"
     "the follower's gate and the pad off the op-amp output. It delays the peak by about 0.12 us.",
     X1 - 40, Y1 - 90)
sheet.resistor("rppd", "RF", X1 + 20, Y1 + 40, "in", "gate", "vss", "1e-6", "39e-6", "10 kOhm")
sheet.mim("CF", X1 + 20, Y1 + 180, "gate", "vss", 81.6, "10 pF: kT/C of 20 uV at the gate")

# follower and sink
X2, Y2 = 900, 150
title("follower and sink", X2 - 40, Y2 - 60)
nmos("MN3", X2, Y2, "vdd", "gate", "out", "vss", "200u", "2u", 20,
     "200/2 um: weak inversion at 40 uA, gate 1.3 pF behind CF")
nmos("MN2", X2, Y2 + 200, "out", "nbf", "vss", "vss", "140u", "4u", 14,
     "7 units of MN1: 40 uA in weak inversion, saturated above 0.1 V")

# wire loads
X3, Y3 = 0, 650
title("wire loads", X3 - 40, Y3 - 60)
sheet.wire_load("CW1", X3, Y3 + 30, "in", "30f", "route from the shaper output")
sheet.wire_load("CW2", X3 + 350, Y3 + 30, "out", "50f", "route to the pad")

sheet.write()

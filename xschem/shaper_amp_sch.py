"""Types out xschem/shaper_amp.sch: python3 shaper_amp_sch.py shaper_amp.sch"""

from schematic import Schematic

sheet = Schematic([("iopin", "vdd"), ("iopin", "vss"), ("ipin", "inp"), ("ipin", "inn"), ("opin", "out"),
                   ("iopin", "ib")], "shaper_amp_sch.py")
text, title, nmos, pmos = sheet.text, sheet.title, sheet.nmos, sheet.pmos

# bias
X0, Y0 = 0, -300
title("bias from ib", X0 - 40, Y0 - 150)
text("Every NMOS current is a multiple of the 4/2 um unit MN1. We filter the gate line nbf\n"
     "(corner near 80 kHz), so the noise of the ib sink and of MP1, MP2 and MN1 stays out of\n"
     "the tail and the output sink. Through the output sink it would reach the pad above 1 MHz.", X0 - 40, Y0 - 120)
pmos("MP1", X0, Y0, "ib", "ib", "vdd", "vdd", "8u", "2u", 2, "8/2 um: takes ib, its Vsg leaves the bias sink room")
pmos("MP2", X0, Y0 + 120, "nb", "ib", "vdd", "vdd", "8u", "2u", 2, "copy of MP1 into MN1")
nmos("MN1", X0, Y0 + 240, "nb", "nb", "vss", "vss", "4u", "2u", 1, "4/2 um: mirror unit, one ib")
sheet.resistor("rhigh", "RB[1:0]", X0 + 420, Y0 + 120, "nb,rb", "rb,nbf", "vss", "0.5e-6", "123.4e-6",
               "2 rhigh legs, 0.8 MOhm: moderate,\nbecause the 120 um2 of gate below leaks")
sheet.mim("CB", X0 + 420, Y0 + 260, "nbf", "vss", 36.5, "2 pF to vss, the NMOS source rail")
nmos("MN2", X0 + 900, Y0, "tail", "nbf", "vss", "vss", "32u", "2u", 8, "8 units: 40 uA tail, 20 uA in each input")
nmos("MN3", X0 + 900, Y0 + 180, "out", "nbf", "vss", "vss", "28u", "2u", 7,
     "7 units: 35 uA nominal, about 44 uA\nwith the output near VDD")

# first stage
X1, Y1 = 0, 300
title("first stage", X1 - 40, Y1 - 60)
nmos("MN4", X1, Y1 + 240, "d1", "inn", "tail", "vss", "192u", "2u", 24,
     "192/2 um in 8 um fingers: gm/Id about 26 at 20 uA,\n"
     "input noise 9.5 nV/rtHz with the load, 384 um2 for flicker")
nmos("MN5", X1 + 700, Y1 + 240, "n1", "inp", "tail", "vss", "192u", "2u", 24, "matched to MN4, common centroid")
pmos("MP3", X1, Y1 + 60, "d1", "d1", "vdd", "vdd", "50u", "4u", 10,
     "50/4 um: gm/Id 9, a third of the input's gm,\n"
     "Vsg 0.59 V at slow_cold still leaves the inputs saturated")
pmos("MP4", X1 + 700, Y1 + 60, "n1", "d1", "vdd", "vdd", "50u", "4u", 10, "matched to MP3")

# second stage
X2, Y2 = 1500, 300
title("second stage and compensation", X2 - 40, Y2 - 60)
pmos("MP5", X2, Y2 + 60, "out", "n1", "vdd", "vdd", "40u", "1u", 8,
     "40/1 um: gm 0.46 mS puts the second pole near 30 MHz,\n"
     "Vsg 30 mV under MP4 leaves 1 mV of systematic offset")
sheet.resistor("rppd", "RZ", X2 + 20, Y2 + 220, "n1", "nz", "vss", "1e-6", "10e-6",
               "2.6 kOhm, a little above 1/gm of MP5:\nthe zero sits in the left half plane near 60 MHz")
sheet.mim("CC", X2 + 20, Y2 + 360, "nz", "out", 60, "5.4 pF: unity gain near 9 MHz\nwith 0.55 mS in each input")

# wire loads
X3, Y3 = 0, 900
title("wire loads", X3 - 40, Y3 - 60)
sheet.wire_load("CW1", X3, Y3 + 30, "inn", "20f", "summing node route")
sheet.wire_load("CW2", X3 + 350, Y3 + 30, "out", "30f", "route to the buffer and Cs")

sheet.write()

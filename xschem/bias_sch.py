"""Types out xschem/bias.sch: python3 xschem/bias_sch.py xschem/bias.sch"""

from schematic import Schematic

NS = 16          # rppd units in the Rs replica
NF = 32          # rhigh legs in the vrefs filter

sheet = Schematic([("iopin", "vdd"), ("iopin", "vss"), ("iopin", "imon"), ("iopin", "ib_csa"),
                   ("iopin", "ib_shp"), ("iopin", "ib_buf"), ("opin", "vrefs")], "bias_sch.py")
text, title, nmos, pmos = sheet.text, sheet.title, sheet.nmos, sheet.pmos

U = "20u"   # NMOS mirror unit, 20/8 um, 2.5 uA at tt

# reference
X0, Y0 = 0, -300
title("beta multiplier", X0 - 40, Y0 - 120)
text("Weak inversion with K = 4, so Iref is about n Vt ln(4) / RC, 7.5 uA at tt and PTAT.\n"
     "M1 and every sink are cascoded because a long lv NMOS still gains 30% over 1 V of Vds.", X0 - 40, Y0 - 90)
pmos("M3", X0, Y0, "vbp", "vbp", "vdd", "vdd", "60u", "8u", 6, "3 PMOS units of 20/8 um: large area, since\nthe reference flicker reaches the baseline through vtop")
pmos("M4", X0 + 400, Y0, "vbn", "vbp", "vdd", "vdd", "60u", "8u", 6, "same as M3")
nmos("MC1", X0 + 400, Y0 + 120, "vbn", "vcn", "ref_foot", "vss", "120u", "8u", 6, "cascode, 3 x 40/8 um")
nmos("M1", X0 + 400, Y0 + 240, "ref_foot", "vbn", "vss", "vss", "60u", "8u", 6,
     "3 mirror units of 20/8 um: gm/Id 18, master for every sink")
nmos("M2", X0, Y0 + 240, "vbp", "vbn", "degen", "vss", "240u", "8u", 24, "K = 4, twelve units")
sheet.resistor("rppd", "RC", X0 + 20, Y0 + 340, "degen", "vss", "vss", "1e-6", "35e-6",
    "9.1 kOhm sets Iref,\n67 mV across it at tt")

# cascode bias
X1, Y1 = 1050, -300
title("cascode gate", X1 - 40, Y1 - 120)
text("vcn sits one cascode Vgs above three rppd units,\nso every mirror bottom runs at Vds of about 0.15 V.", X1 - 40, Y1 - 90)
pmos("M6", X1, Y1, "vcn", "vbp", "vdd", "vdd", "20u", "8u", 2, "one PMOS unit, 2.5 uA")
nmos("MCV", X1, Y1 + 120, "vcn", "vcn", "vcn_foot", "vss", "40u", "8u", 2, "cascode unit, diode")
sheet.resistor("rppd", f"RV[2:0]", X1 + 20, Y1 + 240, "vcn_foot,rv[2:1]", "rv[2:1],vss", "vss", "0.5e-6", "38.4e-6",
    "3 rppd units, 0.15 V at tt,\nPTAT like the reference")

# start-up
X2, Y2 = 1900, -300
title("start-up", X2 - 40, Y2 - 120)
text("kick_gate rises with vdd while vbn is low and pulls vbp toward vbn through RK.\n"
     "Once the reference runs, MSN holds kick_gate near vss and both switches are off\n"
     "by about 0.25 V of Vgs. The injection reads as (v(kick_p) - v(kick_n)) / RK.", X2 - 40, Y2 - 90)
pmos("MSP", X2, Y2, "kick_gate", "vss", "vdd", "vdd", "0.5u", "20u", 1, "weak pull-up, 0.65 to 1.15 uA")
nmos("MSN", X2, Y2 + 120, "kick_gate", "vbn", "vss", "vss", U, "8u", 2, "one mirror unit, beats MSP")
nmos("MK1", X2 + 550, Y2, "vbp", "kick_gate", "kick_p", "vss", "1u", "1u", 1, "switch")
sheet.resistor("rppd", "RK", X2 + 570, Y2 + 100, "kick_p", "kick_n", "vss", "0.5e-6", "76.8e-6",
    "sense resistor, 39 kOhm at tt,\nso 1% of Iref gives 3 mV")
nmos("MK2", X2 + 550, Y2 + 200, "kick_n", "kick_gate", "vbn", "vss", "1u", "1u", 1, "switch")

# sinks
X3, Y3 = 0, 250
title("sinks", X3 - 40, Y3 - 60)
sinks = [("MON", "imon", 3, "monitor, 1:1 with M1"), ("CSA", "ib_csa", 4, "10 uA"),
         ("SHP", "ib_shp", 2, "5 uA"), ("BUF", "ib_buf", 2, "5 uA"), ("TOP", "vtop", 2, "5 uA into RB")]
for i, (tag, pin, n, note) in enumerate(sinks):
    x = X3 + 500 * i
    nmos(f"MC{tag}", x, Y3 + 50, pin, "vcn", f"{tag.lower()}_foot", "vss", f"{40 * n}u", "8u", 2 * n,
         f"cascode, {n} x 40/8 um")
    nmos(f"M{tag}", x, Y3 + 170, f"{tag.lower()}_foot", "vbn", "vss", "vss", f"{20 * n}u", "8u", 2 * n,
         f"{n} units: {note}")

# replica of the shaper DC path
X4, Y4 = 0, 700
title("vrefs replica", X4 - 40, Y4 - 60)
text("csa_rep is the CSA input device at its current density. One rhigh leg and 5 rppd units stand for\n"
     "Rpz + Rd, RS stands for Rs, so the shaper baseline equals vtop for any Rs/(Rd + Rpz).\n"
     f"Ns is the width of RS (now {NS}) and of the two chain labels beside it.", X4 - 40, Y4 - 30)
pmos("MAP", X4, Y4 + 80, "csa_rep", "vbp", "vdd", "vdd", "40u", "8u", 4, "two PMOS units, 5 uA")
nmos("MA", X4, Y4 + 220, "csa_rep", "csa_rep", "vss", "vss", "11u", "1u", 1,
     "one 11 um finger: Vgs within 7 mV of the CSA input device\n(250/1 um in 25 um fingers at 20 x ib_csa) at every corner")
sheet.resistor("rhigh", "RPZ", X4 + 600, Y4 + 110, "csa_rep", "rd_top", "vss", "0.5e-6", "123.4e-6", "one Rpz leg")
sheet.resistor("rppd", "RD[4:0]", X4 + 600, Y4 + 230, "rd_top,rd[4:1]", "rd[4:1],tap", "vss", "0.5e-6", "38.4e-6", "Rd, 5 units")
sheet.resistor("rppd", f"RS[{NS - 1}:0]", X4 + 600, Y4 + 350, f"tap,rs[{NS - 1}:1]", f"rs[{NS - 1}:1],vtop", "vss",
    "0.5e-6", "38.4e-6", "Rs, Ns units")
sheet.resistor("rhigh", "RB", X4 + 1000, Y4 + 110, "vdd", "vtop", "vss", "0.5e-6", "10.5e-6",
    "31 kOhm: 0.2 V at 5.8 uA, its TC\ncancels the PTAT current")

# filter
X5, Y5 = 1400, 700
title("vrefs filter", X5 - 40, Y5 - 60)
text("The tap has about 200 kOhm of its own. The filter brings vrefs below\n10 nV/rtHz from 100 kHz at every corner.", X5 - 40, Y5 - 30)
sheet.resistor("rhigh", f"RF[{NF - 1}:0]", X5, Y5 + 110, f"tap,rf[{NF - 1}:1]", f"rf[{NF - 1}:1],vrefs", "vss",
    "0.5e-6", "123.4e-6", f"{NF} legs, 12.8 MOhm at tt")
sheet.mim("CF[3:0]", X5 + 400, Y5 + 110, "vrefs", "vss", 44.7, "4 x 3 pF")

# wire loads
X6, Y6 = 0, 1250
title("wire loads", X6 - 40, Y6 - 60)
loads = [("CW1", "vbn", "30f", "gate line along the sinks"), ("CW2", "vcn", "30f", "cascode line"),
         ("CW3", "ib_csa", "50f", "route to the CSA"), ("CW4", "ib_shp", "50f", "route to the shaper"),
         ("CW5", "ib_buf", "50f", "route to the buffer"), ("CW6", "imon", "50f", "route to the pad ring")]
for i, (name, net, c, note) in enumerate(loads):
    sheet.wire_load(name, X6 + 350 * i, Y6 + 30, net, c, note)

sheet.write()

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -440 -260 0 0 {name=p1 lab=vdd}
C {iopin.sym} -440 -230 0 0 {name=p2 lab=vss}
C {ipin.sym} -440 -200 0 0 {name=p3 lab=in}
C {opin.sym} -440 -170 0 0 {name=p4 lab=out}
C {iopin.sym} -440 -140 0 0 {name=p5 lab=ib}
T {sink bias from ib} -40 -420 0 0 0.3 0.3 {}
T {Noise on the sink's gate reaches the pad scaled by gm of the sink over gm of the follower,
about 0.6, so we filter nbf. What is left is the filter's kT/C, about 15 uV at the pad.} -40 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP1 l=8u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=ib}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdd}
T {16/8 um: long, so the sink bias carries little flicker} 140 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -180 0 0 {name=MP2 l=8u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -210 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} -20 -180 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 20 -150 0 1 {name=l7 lab=nb}
C {lab_pin.sym} 20 -180 0 1 {name=l8 lab=vdd}
T {copy of MP1 into MN1} 140 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=MN1 l=4u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l9 lab=nb}
C {lab_pin.sym} -20 -60 0 0 {name=l10 lab=nb}
C {lab_pin.sym} 20 -30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 -60 0 1 {name=l12 lab=vss}
T {10/4 um: unit of the sink, one ib, same L and finger width} 140 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 420 -180 0 0 {name=RB w=0.5e-6 l=123.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 -210 0 0 {name=l13 lab=nb}
C {lab_pin.sym} 420 -150 0 0 {name=l14 lab=nbf}
T {one rhigh leg, 0.4 MOhm: moderate, as the sink's gate leaks} 450 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 -40 0 0 {name=CB model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 -70 0 0 {name=l15 lab=nbf}
C {lab_pin.sym} 420 -10 0 0 {name=l16 lab=vss}
T {5 pF: with the sink's 2.8 pF of gate, a corner near 50 kHz} 450 -50 0 0 0.2 0.2 {}
T {op-amp output filter} 860 -420 0 0 0.3 0.3 {}
T {The pole near 1.5 MHz cuts the op-amp's own noise above the shaper band and keeps
the follower's gate and the pad off the op-amp output. It delays the peak by about 0.12 us.} 860 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 920 -260 0 0 {name=RF w=1e-6 l=39e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 -290 0 0 {name=l17 lab=in}
C {lab_pin.sym} 920 -230 0 0 {name=l18 lab=gate}
T {10 kOhm} 950 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 920 -120 0 0 {name=CF model=cap_cmim w=81.6e-6 l=81.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 920 -150 0 0 {name=l19 lab=gate}
C {lab_pin.sym} 920 -90 0 0 {name=l20 lab=vss}
T {10 pF: kT/C of 20 uV at the gate} 950 -130 0 0 0.2 0.2 {}
T {follower and sink} 860 90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 150 0 0 {name=MN3 l=2u w=200u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 120 0 1 {name=l21 lab=fd}
C {lab_pin.sym} 880 150 0 0 {name=l22 lab=gate}
C {lab_pin.sym} 920 180 0 1 {name=l23 lab=out}
C {lab_pin.sym} 920 150 0 1 {name=l24 lab=vss}
T {200/2 um: weak inversion at 36 uA, gate 1.3 pF behind CF} 1040 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 350 0 0 {name=MN2 l=4u w=130u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 320 0 1 {name=l25 lab=out}
C {lab_pin.sym} 880 350 0 0 {name=l26 lab=nbf}
C {lab_pin.sym} 920 380 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 920 350 0 1 {name=l28 lab=vss}
T {13 units of MN1: 36 uA in weak inversion, saturated above 0.1 V} 1040 340 0 0 0.2 0.2 {}
T {wire loads} -40 590 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 680 0 0 {name=CW1 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 0 650 0 0 {name=l29 lab=in}
C {lab_pin.sym} 0 710 0 0 {name=l30 lab=vss}
T {route from the shaper output} 30 670 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 350 680 0 0 {name=CW2 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 350 650 0 0 {name=l31 lab=out}
C {lab_pin.sym} 350 710 0 0 {name=l32 lab=vss}
T {route to the pad} 380 670 0 0 0.2 0.2 {}
T {drain cascode} 1700 90 0 0 0.3 0.3 {}
T {MN4 holds the follower's drain one Vgs below cg, and cg is VDD through a 130 us filter,
so a supply step reaches the drain only slowly. Tied to VDD, the drain moved the pad by
21 mV per volt of VDD (the follower's gm ro is only about 40). The follower keeps 0.2 V
of Vds at slow_cold.} 1700 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 250 0 0 {name=MN4 l=2u w=200u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 220 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1720 250 0 0 {name=l34 lab=cg}
C {lab_pin.sym} 1760 280 0 1 {name=l35 lab=fd}
C {lab_pin.sym} 1760 250 0 1 {name=l36 lab=vss}
T {200/2 um as the follower: Vgs 0.3 V at tt, 0.35 V at slow_cold} 1880 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1760 380 0 0 {name=RG[3:0] w=0.5e-6 l=987.2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 350 0 0 {name=l37 lab=vdd,rg[3:1]}
C {lab_pin.sym} 1760 410 0 0 {name=l38 lab=rg[3:1],cg}
T {4 long rhigh legs, 12.8 MOhm: the gate leakage of MN4 drops 1 mV. As 32 short legs,
the chain carried so little current that the operating point failed at some points of slow_cold.} 1790 370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1760 500 0 0 {name=CG model=cap_cmim w=81.6e-6 l=81.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1760 470 0 0 {name=l39 lab=cg}
C {lab_pin.sym} 1760 530 0 0 {name=l40 lab=vss}
T {10 pF} 1790 490 0 0 0.2 0.2 {}

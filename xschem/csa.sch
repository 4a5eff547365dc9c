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
T {signal path} -40 -420 0 0 0.3 0.3 {}
T {An event lowers in, M1 takes less of the MP1 current, the fold current rises and the mirror pulls hz down,
so M5 lets MP5 lift out. The first stage does not invert, so the loop through Cf stays negative, and hz is
pulled down with up to the whole MP1 current. At rest the mirror output equals MP2, so M1 carries 19 units of ib
plus the RY current.} -40 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP1 l=2u w=210u ng=21 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=sp1}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=pb}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=fd}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdd}
T {21 units of 10/2 um: folding source, M1 plus the fold current, gm/Id 8.6} 140 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP3 l=0.5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l5 lab=fd}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=vpc}
C {lab_pin.sym} 20 -70 0 1 {name=l7 lab=fm}
C {lab_pin.sym} 20 -100 0 1 {name=l8 lab=vdd}
T {40/0.5 um: fold cascode, only the fold current passes. Wide for a low Vsg, which leaves MP1 room at 1.08 V} 140 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MP2 l=2u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l9 lab=sp2}
C {lab_pin.sym} -20 100 0 0 {name=l10 lab=pb}
C {lab_pin.sym} 20 130 0 1 {name=l11 lab=pc}
C {lab_pin.sym} 20 100 0 1 {name=l12 lab=vdd}
T {2 units: output source, equal to the fold current} 140 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MP4 l=0.5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l13 lab=pc}
C {lab_pin.sym} -20 300 0 0 {name=l14 lab=vpc}
C {lab_pin.sym} 20 330 0 1 {name=l15 lab=hz}
C {lab_pin.sym} 20 300 0 1 {name=l16 lab=vdd}
T {output cascode, as MP3. Its low Vdsat widens the room that MP2 and MP4 share at 1.08 V} 140 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MP5 l=2u w=50u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l17 lab=sp5}
C {lab_pin.sym} -20 500 0 0 {name=l18 lab=ib}
C {lab_pin.sym} 20 530 0 1 {name=l19 lab=out}
C {lab_pin.sym} 20 500 0 1 {name=l20 lab=vdd}
T {5 units: stage 2 source, 48 uA at tt} 140 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=M1 l=1u w=250u ng=50 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l21 lab=nd}
C {lab_pin.sym} -20 700 0 0 {name=l22 lab=in}
C {lab_pin.sym} 20 730 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 700 0 1 {name=l24 lab=vss}
T {250/1 um in 5 um fingers: input device, about 190 uA at gm/Id 19} 140 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MC1 l=0.3u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l25 lab=fd}
C {lab_pin.sym} -20 900 0 0 {name=l26 lab=vcas}
C {lab_pin.sym} 20 930 0 1 {name=l27 lab=nd}
C {lab_pin.sym} 20 900 0 1 {name=l28 lab=vss}
T {100/0.3 um: input cascode in weak inversion, gm about that of M1} 140 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MN1 l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l29 lab=fm}
C {lab_pin.sym} -20 1100 0 0 {name=l30 lab=fm}
C {lab_pin.sym} 20 1130 0 1 {name=l31 lab=sn1}
C {lab_pin.sym} 20 1100 0 1 {name=l32 lab=vss}
T {5/1 um: mirror diode, short for a mirror pole near 250 MHz} 140 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MN2 l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l33 lab=mo}
C {lab_pin.sym} -20 1300 0 0 {name=l34 lab=fm}
C {lab_pin.sym} 20 1330 0 1 {name=l35 lab=sn2}
C {lab_pin.sym} 20 1300 0 1 {name=l36 lab=vss}
T {mirror output, matched to MN1} 140 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MN4 l=0.3u w=60u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l37 lab=hz}
C {lab_pin.sym} -20 1500 0 0 {name=l38 lab=vcas}
C {lab_pin.sym} 20 1530 0 1 {name=l39 lab=mo}
C {lab_pin.sym} 20 1500 0 1 {name=l40 lab=vss}
T {60/0.3 um: output cascode, sized so that MN2 and MN4 share the room under hz} 140 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1700 0 0 {name=M5 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1670 0 1 {name=l41 lab=out}
C {lab_pin.sym} -20 1700 0 0 {name=l42 lab=hz}
C {lab_pin.sym} 20 1730 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 20 1700 0 1 {name=l44 lab=vss}
T {6/0.13 um: stage 2, minimum length for a Vgs that leaves room for MN2 and MN4} 140 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 1980 0 0 {name=RS1 w=4e-6 l=5.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 1950 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 20 2010 0 0 {name=l46 lab=sp1}
T {0.36 kOhm, 70 mV at tt: noise current under half of M1's, and MP1 keeps its room at ff, 85 C, 1.08 V} 50 1970 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 2140 0 0 {name=RS2 w=0.5e-6 l=7.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 2110 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 20 2170 0 0 {name=l48 lab=sp2}
T {3.75 kOhm, the MP2 units of RS1} 50 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 2300 0 0 {name=RS5 w=0.5e-6 l=2.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 2270 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 20 2330 0 0 {name=l50 lab=sp5}
T {1.5 kOhm, the MP5 units of RS1} 50 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 2460 0 0 {name=RN1 w=0.5e-6 l=3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 2430 0 0 {name=l51 lab=sn1}
C {lab_pin.sym} 20 2490 0 0 {name=l52 lab=vss}
T {1.6 kOhm, 30 mV: degenerates the mirror} 50 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 2620 0 0 {name=RN2 w=0.5e-6 l=3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 2590 0 0 {name=l53 lab=sn2}
C {lab_pin.sym} 20 2650 0 0 {name=l54 lab=vss}
T {matched to RN1} 50 2610 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 20 2780 0 0 {name=RY w=0.5e-6 l=28e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 2750 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 20 2810 0 0 {name=l56 lab=nd}
T {76 kOhm: cancels the rise of M1 current with VDD through the ro of MC1} 50 2770 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 2940 0 0 {name=RZ w=1e-6 l=8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 2910 0 0 {name=l57 lab=hz}
C {lab_pin.sym} 20 2970 0 0 {name=l58 lab=nz}
T {2.1 kOhm nulling resistor, puts the zero of CC in the left half plane} 50 2930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 20 3100 0 0 {name=CC model=cap_cmim w=29.4e-6 l=29.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 20 3070 0 0 {name=l59 lab=nz}
C {lab_pin.sym} 20 3130 0 0 {name=l60 lab=out}
T {1.3 pF Miller capacitor, 18 MHz loop crossing with the sensor} 50 3090 0 0 0.2 0.2 {}
T {bias from ib} 1460 -420 0 0 0.3 0.3 {}
T {One string: MP6 copies the ib diode into MN7 and RC, with the divider RD across MN7. Every gate line that feeds the signal path is filtered.
pb follows VDD through CF, and vpc follows VDD above 8 kHz through CP, so that the fold node and the MP1
drain move with a supply step while both levels hold their DC against vss.} 1460 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -300 0 0 {name=MP0 l=2u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -330 0 1 {name=l61 lab=sp0}
C {lab_pin.sym} 1480 -300 0 0 {name=l62 lab=ib}
C {lab_pin.sym} 1520 -270 0 1 {name=l63 lab=ib}
C {lab_pin.sym} 1520 -300 0 1 {name=l64 lab=vdd}
T {one unit of MP1: diode for the 10 uA drawn from ib} 1640 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -100 0 0 {name=MP6 l=2u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -130 0 1 {name=l65 lab=sp6}
C {lab_pin.sym} 1480 -100 0 0 {name=l66 lab=ib}
C {lab_pin.sym} 1520 -70 0 1 {name=l67 lab=vcr}
C {lab_pin.sym} 1520 -100 0 1 {name=l68 lab=vdd}
T {one unit: the bias string} 1640 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=MN7 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 70 0 1 {name=l69 lab=vcr}
C {lab_pin.sym} 1480 100 0 0 {name=l70 lab=vcr}
C {lab_pin.sym} 1520 130 0 1 {name=l71 lab=ncr}
C {lab_pin.sym} 1520 100 0 1 {name=l72 lab=vss}
T {6/0.13 um, the length of M5: its Vgs follows hz over process and temperature, and vcas rides on it} 1640 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1520 400 0 0 {name=RS0 w=0.5e-6 l=14.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 370 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1520 430 0 0 {name=l74 lab=sp0}
T {7.5 kOhm, one unit of RS1} 1550 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1520 560 0 0 {name=RS6 w=0.5e-6 l=14.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 530 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1520 590 0 0 {name=l76 lab=sp6}
T {as RS0} 1550 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1520 720 0 0 {name=RC w=0.5e-6 l=22.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 690 0 0 {name=l77 lab=ncr}
C {lab_pin.sym} 1520 750 0 0 {name=l78 lab=vss}
T {11.7 kOhm rppd, as the bias cell resistor: ncr is a fixed multiple of its PTAT drop at every sheet corner} 1550 710 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1520 880 0 0 {name=RF[5:0] w=0.5e-6 l=123.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 850 0 0 {name=l79 lab=ib,rf[5:1]}
C {lab_pin.sym} 1520 910 0 0 {name=l80 lab=rf[5:1],pb}
T {6 rhigh legs, 2.4 MOhm: with CF and the MP1 gate a 56 us filter} 1550 870 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1520 1040 0 0 {name=RV[9:0] w=0.5e-6 l=123.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 1010 0 0 {name=l81 lab=vcr,rv[9:1]}
C {lab_pin.sym} 1520 1070 0 0 {name=l82 lab=rv[9:1],vcas}
T {10 rhigh legs, 4 MOhm: keeps the string noise off MC1} 1550 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1520 1200 0 0 {name=RP[9:0] w=0.5e-6 l=123.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 1170 0 0 {name=l83 lab=rd[2],rp[9:1]}
C {lab_pin.sym} 1520 1230 0 0 {name=l84 lab=rp[9:1],vpc}
T {10 rhigh legs, 4 MOhm: vpc follows VDD through CP above 8 kHz} 1550 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1520 1360 0 0 {name=CF model=cap_cmim w=115.5e-6 l=115.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 1330 0 0 {name=l85 lab=pb}
C {lab_pin.sym} 1520 1390 0 0 {name=l86 lab=vdd}
T {20 pF: the bias block noise 3.5% of the pad noise at tt instead of 6.7%, RF 0.5% instead of 3.8%} 1550 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1520 1520 0 0 {name=CV model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 1490 0 0 {name=l87 lab=vcas}
C {lab_pin.sym} 1520 1550 0 0 {name=l88 lab=vss}
T {5 pF, with RV an 8 kHz corner} 1550 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1520 1680 0 0 {name=CP model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 1650 0 0 {name=l89 lab=vpc}
C {lab_pin.sym} 1520 1710 0 0 {name=l90 lab=vdd}
T {5 pF: the CSA share of the supply ripple 12 mV/V at 300 kHz instead of 70} 1550 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1520 1840 0 0 {name=RD[6:0] w=0.5e-6 l=61.7e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 1810 0 0 {name=l91 lab=vcr,rd[6:1]}
C {lab_pin.sym} 1520 1870 0 0 {name=l92 lab=rd[6:1],ncr}
T {7 rhigh legs, 1.2 MOhm across MN7: rd[2] stands 2/7 of its Vgs above ncr and feeds RP, a ratio no sheet corner moves} 1550 1830 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -440 -260 0 0 {name=p1 lab=vdd}
C {iopin.sym} -440 -230 0 0 {name=p2 lab=vss}
C {iopin.sym} -440 -200 0 0 {name=p3 lab=imon}
C {iopin.sym} -440 -170 0 0 {name=p4 lab=ib_csa}
C {iopin.sym} -440 -140 0 0 {name=p5 lab=ib_shp}
C {iopin.sym} -440 -110 0 0 {name=p6 lab=ib_buf}
C {opin.sym} -440 -80 0 0 {name=p7 lab=vrefs}
T {beta multiplier} -40 -420 0 0 0.3 0.3 {}
T {Weak inversion with K = 4, so Iref is about n Vt ln(K) / RC, 7.2 uA at tt and PTAT. M1, M2 and every
sink are cascoded because a long lv NMOS gains 30% over 1 V of Vds (40% per volt of VDD in Iref without MC2).} -40 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M3 l=16u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=vbp}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdd}
T {3 PMOS units of 40/16 um: large area, as the reference's flicker moves the baseline through vtop} 140 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=M4 l=16u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 380 -300 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} 420 -270 0 1 {name=l7 lab=vbn}
C {lab_pin.sym} 420 -300 0 1 {name=l8 lab=vdd}
T {same as M3} 540 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -180 0 0 {name=MC1 l=8u w=120u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -210 0 1 {name=l9 lab=vbn}
C {lab_pin.sym} 380 -180 0 0 {name=l10 lab=vcn}
C {lab_pin.sym} 420 -150 0 1 {name=l11 lab=ref_foot}
C {lab_pin.sym} 420 -180 0 1 {name=l12 lab=vss}
T {cascode, 3 x 40/8 um} 540 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -60 0 0 {name=M1 l=8u w=60u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -90 0 1 {name=l13 lab=ref_foot}
C {lab_pin.sym} 380 -60 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 420 -30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 420 -60 0 1 {name=l16 lab=vss}
T {3 mirror units of 20/8 um: gm/Id 18, master for every sink} 540 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=M2 l=8u w=240u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l17 lab=m2_drain}
C {lab_pin.sym} -20 -60 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 20 -30 0 1 {name=l19 lab=degen}
C {lab_pin.sym} 20 -60 0 1 {name=l20 lab=vss}
T {K = 4, twelve units} 140 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 40 0 0 {name=RC w=1e-6 l=29.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 10 0 0 {name=l21 lab=degen}
C {lab_pin.sym} 20 70 0 0 {name=l22 lab=vss}
T {7.6 kOhm sets Iref, 54 mV across it at tt} 50 30 0 0 0.2 0.2 {}
T {cascode gate} 1010 -420 0 0 0.3 0.3 {}
T {vcn sits one cascode Vgs above three rppd units,
so every mirror bottom runs at Vds of about 0.15 V.} 1010 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 -300 0 0 {name=M6 l=16u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 -330 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1030 -300 0 0 {name=l24 lab=vbp}
C {lab_pin.sym} 1070 -270 0 1 {name=l25 lab=vcn}
C {lab_pin.sym} 1070 -300 0 1 {name=l26 lab=vdd}
T {one PMOS unit, 2.4 uA} 1190 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 -180 0 0 {name=MCV l=8u w=40u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 -210 0 1 {name=l27 lab=vcn}
C {lab_pin.sym} 1030 -180 0 0 {name=l28 lab=vcn}
C {lab_pin.sym} 1070 -150 0 1 {name=l29 lab=vcn_foot}
C {lab_pin.sym} 1070 -180 0 1 {name=l30 lab=vss}
T {cascode unit, diode} 1190 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1070 -60 0 0 {name=RV[2:0] w=0.5e-6 l=38.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1070 -90 0 0 {name=l31 lab=vcn_foot,rv[2:1]}
C {lab_pin.sym} 1070 -30 0 0 {name=l32 lab=rv[2:1],vss}
T {3 rppd units, 0.15 V at tt, PTAT like the reference} 1100 -70 0 0 0.2 0.2 {}
T {start-up} 1860 -420 0 0 0.3 0.3 {}
T {kick_gate rises with vdd while vbn is low and pulls vbp toward vbn through RK.
Once the reference runs, MSN holds kick_gate near vss and both switches are off
by about 0.25 V of Vgs. The injection reads as (v(kick_p) - v(kick_n)) / RK.} 1860 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -300 0 0 {name=MSP l=20u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -330 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1880 -300 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 1920 -270 0 1 {name=l35 lab=kick_gate}
C {lab_pin.sym} 1920 -300 0 1 {name=l36 lab=vdd}
T {weak pull-up, 0.65 to 1.15 uA} 2040 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -180 0 0 {name=MSN l=8u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -210 0 1 {name=l37 lab=kick_gate}
C {lab_pin.sym} 1880 -180 0 0 {name=l38 lab=vbn}
C {lab_pin.sym} 1920 -150 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1920 -180 0 1 {name=l40 lab=vss}
T {one mirror unit, beats MSP} 2040 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2450 -300 0 0 {name=MK1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2470 -330 0 1 {name=l41 lab=vbp}
C {lab_pin.sym} 2430 -300 0 0 {name=l42 lab=kick_gate}
C {lab_pin.sym} 2470 -270 0 1 {name=l43 lab=kick_p}
C {lab_pin.sym} 2470 -300 0 1 {name=l44 lab=vss}
T {switch} 2590 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2470 -200 0 0 {name=RK w=0.5e-6 l=76.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2470 -230 0 0 {name=l45 lab=kick_p}
C {lab_pin.sym} 2470 -170 0 0 {name=l46 lab=kick_n}
T {sense resistor, 39 kOhm: 1% of Iref gives 3 mV} 2500 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2450 -100 0 0 {name=MK2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2470 -130 0 1 {name=l47 lab=kick_n}
C {lab_pin.sym} 2430 -100 0 0 {name=l48 lab=kick_gate}
C {lab_pin.sym} 2470 -70 0 1 {name=l49 lab=vbn}
C {lab_pin.sym} 2470 -100 0 1 {name=l50 lab=vss}
T {switch} 2590 -110 0 0 0.2 0.2 {}
T {sinks} -40 190 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MCMON l=8u w=120u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l51 lab=imon}
C {lab_pin.sym} -20 300 0 0 {name=l52 lab=vcn}
C {lab_pin.sym} 20 330 0 1 {name=l53 lab=mon_foot}
C {lab_pin.sym} 20 300 0 1 {name=l54 lab=vss}
T {cascode, 3 x 40/8 um} 140 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 420 0 0 {name=MMON l=8u w=60u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 390 0 1 {name=l55 lab=mon_foot}
C {lab_pin.sym} -20 420 0 0 {name=l56 lab=vbn}
C {lab_pin.sym} 20 450 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 20 420 0 1 {name=l58 lab=vss}
T {3 units: monitor, 1:1 with M1} 140 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=MCCSA l=8u w=160u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=l59 lab=ib_csa}
C {lab_pin.sym} 480 300 0 0 {name=l60 lab=vcn}
C {lab_pin.sym} 520 330 0 1 {name=l61 lab=csa_foot}
C {lab_pin.sym} 520 300 0 1 {name=l62 lab=vss}
T {cascode, 4 x 40/8 um} 640 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 420 0 0 {name=MCSA l=8u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 390 0 1 {name=l63 lab=csa_foot}
C {lab_pin.sym} 480 420 0 0 {name=l64 lab=vbn}
C {lab_pin.sym} 520 450 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 520 420 0 1 {name=l66 lab=vss}
T {4 units: 10 uA} 640 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=MCSHP l=8u w=40u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l67 lab=ib_shp}
C {lab_pin.sym} 980 300 0 0 {name=l68 lab=vcn}
C {lab_pin.sym} 1020 330 0 1 {name=l69 lab=shp_foot}
C {lab_pin.sym} 1020 300 0 1 {name=l70 lab=vss}
T {cascode, 40/8 um} 1140 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 420 0 0 {name=MSHP l=8u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 390 0 1 {name=l71 lab=shp_foot}
C {lab_pin.sym} 980 420 0 0 {name=l72 lab=vbn}
C {lab_pin.sym} 1020 450 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 1020 420 0 1 {name=l74 lab=vss}
T {one unit: 2.4 uA} 1140 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=MCBUF l=8u w=40u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l75 lab=ib_buf}
C {lab_pin.sym} 1480 300 0 0 {name=l76 lab=vcn}
C {lab_pin.sym} 1520 330 0 1 {name=l77 lab=buf_foot}
C {lab_pin.sym} 1520 300 0 1 {name=l78 lab=vss}
T {cascode, 40/8 um} 1640 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 420 0 0 {name=MBUF l=8u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 390 0 1 {name=l79 lab=buf_foot}
C {lab_pin.sym} 1480 420 0 0 {name=l80 lab=vbn}
C {lab_pin.sym} 1520 450 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 1520 420 0 1 {name=l82 lab=vss}
T {one unit: 2.4 uA} 1640 410 0 0 0.2 0.2 {}
T {vrefs replica} -40 640 0 0 0.3 0.3 {}
T {csa_rep is the CSA input device at its current density. One rhigh leg and 5 rppd units stand for
Rpz + Rd, RS stands for Rs, so the shaper baseline equals vtop for any Rs/(Rd + Rpz).
Ns is the width of RS (now 16) and of the two chain labels beside it.} -40 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=MAP l=16u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} -20 780 0 0 {name=l92 lab=vbp}
C {lab_pin.sym} 20 810 0 1 {name=l93 lab=csa_rep}
C {lab_pin.sym} 20 780 0 1 {name=l94 lab=vdd}
T {two PMOS units, 4.8 uA} 140 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 920 0 0 {name=MA l=1u w=11u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 890 0 1 {name=l95 lab=csa_rep}
C {lab_pin.sym} -20 920 0 0 {name=l96 lab=csa_rep}
C {lab_pin.sym} 20 950 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 20 920 0 1 {name=l98 lab=vss}
T {one 11 um finger: Vgs within 7 mV of the CSA input device} 140 910 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 810 0 0 {name=RPZ w=0.5e-6 l=123.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 780 0 0 {name=l99 lab=csa_rep}
C {lab_pin.sym} 600 840 0 0 {name=l100 lab=rd_top}
T {one Rpz leg} 630 800 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 930 0 0 {name=RD[4:0] w=0.5e-6 l=38.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 900 0 0 {name=l101 lab=rd_top,rd[4:1]}
C {lab_pin.sym} 600 960 0 0 {name=l102 lab=rd[4:1],tap}
T {Rd, 5 units} 630 920 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 1050 0 0 {name=RS[15:0] w=0.5e-6 l=38.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1020 0 0 {name=l103 lab=tap,rs[15:1]}
C {lab_pin.sym} 600 1080 0 0 {name=l104 lab=rs[15:1],vtop}
T {Rs, Ns units} 630 1040 0 0 0.2 0.2 {}
T {The tap has about 200 kOhm of its own. The filter brings vrefs below
10 nV/rtHz from 100 kHz at every corner.} 1360 670 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1400 810 0 0 {name=RF[3:0] w=0.5e-6 l=987.2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 780 0 0 {name=l107 lab=tap,rf[3:1]}
C {lab_pin.sym} 1400 840 0 0 {name=l108 lab=rf[3:1],vrefs}
T {4 long legs, 12.8 MOhm at tt: as 32 short legs with only gate leakage in them,
the operating point failed at some mismatch draws of slow_cold} 1430 800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 810 0 0 {name=CF[3:0] model=cap_cmim w=44.7e-6 l=44.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 780 0 0 {name=l109 lab=vrefs}
C {lab_pin.sym} 1800 840 0 0 {name=l110 lab=vss}
T {4 x 3 pF} 1830 800 0 0 0.2 0.2 {}
T {wire loads} -40 1190 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 1280 0 0 {name=CW1 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 0 1250 0 0 {name=l111 lab=vbn}
C {lab_pin.sym} 0 1310 0 0 {name=l112 lab=vss}
T {gate line along the sinks} 30 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 350 1280 0 0 {name=CW2 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 350 1250 0 0 {name=l113 lab=vcn}
C {lab_pin.sym} 350 1310 0 0 {name=l114 lab=vss}
T {cascode line} 380 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 1280 0 0 {name=CW3 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 700 1250 0 0 {name=l115 lab=ib_csa}
C {lab_pin.sym} 700 1310 0 0 {name=l116 lab=vss}
T {route to the CSA} 730 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1050 1280 0 0 {name=CW4 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1050 1250 0 0 {name=l117 lab=ib_shp}
C {lab_pin.sym} 1050 1310 0 0 {name=l118 lab=vss}
T {route to the shaper} 1080 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 1280 0 0 {name=CW5 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1400 1250 0 0 {name=l119 lab=ib_buf}
C {lab_pin.sym} 1400 1310 0 0 {name=l120 lab=vss}
T {route to the buffer} 1430 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1750 1280 0 0 {name=CW6 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1750 1250 0 0 {name=l121 lab=imon}
C {lab_pin.sym} 1750 1310 0 0 {name=l122 lab=vss}
T {route to the pad ring} 1780 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -180 0 0 {name=MC2 l=8u w=120u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -210 0 1 {name=l123 lab=vbp}
C {lab_pin.sym} -20 -180 0 0 {name=l124 lab=vcn}
C {lab_pin.sym} 20 -150 0 1 {name=l125 lab=m2_drain}
C {lab_pin.sym} 20 -180 0 1 {name=l126 lab=vss}
T {cascode as MC1: holds the drain of M2 off VDD} 140 -190 0 0 0.2 0.2 {}
T {baseline level} 2400 640 0 0 0.3 0.3 {}
T {vtop is the shaper baseline. It is built up from vss, so it does not follow VDD. MRA is the buffer's
follower at its current density and with its source near the pad level, so the pad rests at lvl.
lvl is the Vgs of MRB, which falls with temperature, plus the PTAT current in RL (rising) and RT
(flat, as the rhigh coefficient cancels the PTAT one). The mix holds the pad at 0.54 V within 10 mV.} 2400 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 800 0 0 {name=MTP l=16u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 770 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 2420 800 0 0 {name=l128 lab=vbp}
C {lab_pin.sym} 2460 830 0 1 {name=l129 lab=vtop}
C {lab_pin.sym} 2460 800 0 1 {name=l130 lab=vdd}
T {two PMOS units, 4.8 uA less the replica chain's 0.6 uA} 2580 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 920 0 0 {name=MRA l=2u w=30u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2460 890 0 1 {name=l131 lab=vtop}
C {lab_pin.sym} 2420 920 0 0 {name=l132 lab=vtop}
C {lab_pin.sym} 2460 950 0 1 {name=l133 lab=lvl}
C {lab_pin.sym} 2460 920 0 1 {name=l134 lab=vss}
T {3 follower fingers of 10/2 um} 2580 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 1040 0 0 {name=MRB l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2460 1010 0 1 {name=l135 lab=lvl}
C {lab_pin.sym} 2420 1040 0 0 {name=l136 lab=lvl}
C {lab_pin.sym} 2460 1070 0 1 {name=l137 lab=lvl_foot}
C {lab_pin.sym} 2460 1040 0 1 {name=l138 lab=vss}
T {0.28 V at tt, 0.33 V at slow_cold} 2580 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2460 1150 0 0 {name=RT w=2e-6 l=50e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2460 1120 0 0 {name=l139 lab=lvl_foot}
C {lab_pin.sym} 2460 1180 0 0 {name=l140 lab=rl}
T {34 kOhm, wide against flicker} 2490 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2460 1270 0 0 {name=RL[1:0] w=0.5e-6 l=38.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2460 1240 0 0 {name=l141 lab=rl,rl[1]}
C {lab_pin.sym} 2460 1300 0 0 {name=l142 lab=rl[1],vss}
T {2 rppd units} 2490 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=M1B l=8u w=80u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l143 lab=vbn}
C {lab_pin.sym} 380 60 0 0 {name=l144 lab=vbn}
C {lab_pin.sym} 420 90 0 1 {name=l145 lab=vcn}
C {lab_pin.sym} 420 60 0 1 {name=l146 lab=vss}
T {start-up steering, 80/8 um: while vcn is low the cascodes are off, and the kick would only
lift vbn until MSN releases it. M1B passes that current on into vcn, which turns the cascodes on.
Once running, vcn sits 70 to 130 mV above vbn and M1B is off.} 540 50 0 0 0.2 0.2 {}
T {start-up boost} 1860 60 0 0 0.3 0.3 {}
T {The kick lifts vbn, which starts to release MSN before the cascodes have a gate.
With 40/16 um mirror units on vbp the kick then took 100 us to start the reference
at slow_cold. While kick_gate is above about 0.4 V, MIN pulls kick_b low and MKV
drives vcn up, which turns the cascodes on at once. Released, kick_gate is near vss,
kick_b at VDD and MKV off, and the inverter draws no current.} 1860 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 300 0 0 {name=MIP l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 270 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 1880 300 0 0 {name=l148 lab=kick_gate}
C {lab_pin.sym} 1920 330 0 1 {name=l149 lab=kick_b}
C {lab_pin.sym} 1920 300 0 1 {name=l150 lab=vdd}
T {weak, so the inverter switches low} 2040 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 420 0 0 {name=MIN l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 390 0 1 {name=l151 lab=kick_b}
C {lab_pin.sym} 1880 420 0 0 {name=l152 lab=kick_gate}
C {lab_pin.sym} 1920 450 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 1920 420 0 1 {name=l154 lab=vss}
T {inverter pull-down} 2040 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2450 300 0 0 {name=MKV l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2470 270 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 2430 300 0 0 {name=l156 lab=kick_b}
C {lab_pin.sym} 2470 330 0 1 {name=l157 lab=vcn}
C {lab_pin.sym} 2470 300 0 1 {name=l158 lab=vdd}
T {drives vcn during the kick} 2590 290 0 0 0.2 0.2 {}

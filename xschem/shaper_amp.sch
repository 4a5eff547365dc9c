v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -440 -260 0 0 {name=p1 lab=vdd}
C {iopin.sym} -440 -230 0 0 {name=p2 lab=vss}
C {ipin.sym} -440 -200 0 0 {name=p3 lab=inp}
C {ipin.sym} -440 -170 0 0 {name=p4 lab=inn}
C {opin.sym} -440 -140 0 0 {name=p5 lab=out}
C {iopin.sym} -440 -110 0 0 {name=p6 lab=ib}
T {bias from ib} -40 -450 0 0 0.3 0.3 {}
T {Every NMOS current is a multiple of the 4/2 um unit MN1. We filter the gate line nbf
(corner near 80 kHz), so the noise of the ib sink and of MP1, MP2 and MN1 stays out of
the tail and the output sink. Through the output sink it would reach the pad above 1 MHz.} -40 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP1 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=ib}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdd}
T {8/2 um: takes ib, its Vsg leaves the bias sink room} 140 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -180 0 0 {name=MP2 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -210 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} -20 -180 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 20 -150 0 1 {name=l7 lab=nb}
C {lab_pin.sym} 20 -180 0 1 {name=l8 lab=vdd}
T {copy of MP1 into MN1} 140 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=MN1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l9 lab=nb}
C {lab_pin.sym} -20 -60 0 0 {name=l10 lab=nb}
C {lab_pin.sym} 20 -30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 -60 0 1 {name=l12 lab=vss}
T {4/2 um: mirror unit, one ib} 140 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 420 -180 0 0 {name=RB[1:0] w=0.5e-6 l=123.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 -210 0 0 {name=l13 lab=nb,rb}
C {lab_pin.sym} 420 -150 0 0 {name=l14 lab=rb,nbf}
T {2 rhigh legs, 0.8 MOhm: moderate, as the gates below leak} 450 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 -40 0 0 {name=CB model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 -70 0 0 {name=l15 lab=nbf}
C {lab_pin.sym} 420 -10 0 0 {name=l16 lab=vss}
T {2 pF to vss, the NMOS source rail} 450 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -300 0 0 {name=MN2 l=2u w=52u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -330 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 880 -300 0 0 {name=l18 lab=nbf}
C {lab_pin.sym} 920 -270 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 920 -300 0 1 {name=l20 lab=vss}
T {13 units: 30 uA tail, 15 uA in each input} 1040 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -120 0 0 {name=MN3 l=2u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -150 0 1 {name=l21 lab=out}
C {lab_pin.sym} 880 -120 0 0 {name=l22 lab=nbf}
C {lab_pin.sym} 920 -90 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 920 -120 0 1 {name=l24 lab=vss}
T {10 units: 22 uA nominal, 28 uA at the 0.78 V rest of the output} 1040 -130 0 0 0.2 0.2 {}
T {first stage} -40 240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 540 0 0 {name=MN4 l=2u w=192u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 1 {name=l25 lab=d1}
C {lab_pin.sym} -20 540 0 0 {name=l26 lab=inn}
C {lab_pin.sym} 20 570 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 20 540 0 1 {name=l28 lab=vss}
T {192/2 um in 8 um fingers: gm/Id about 26 at 20 uA} 140 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 540 0 0 {name=MN5 l=2u w=192u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 510 0 1 {name=l29 lab=n1}
C {lab_pin.sym} 680 540 0 0 {name=l30 lab=inp}
C {lab_pin.sym} 720 570 0 1 {name=l31 lab=tail}
C {lab_pin.sym} 720 540 0 1 {name=l32 lab=vss}
T {matched to MN4, common centroid} 840 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 360 0 0 {name=MP3 l=4u w=50u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} -20 360 0 0 {name=l34 lab=d1}
C {lab_pin.sym} 20 390 0 1 {name=l35 lab=d1}
C {lab_pin.sym} 20 360 0 1 {name=l36 lab=vdd}
T {50/4 um: gm/Id 9, a third of the input's gm} 140 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 360 0 0 {name=MP4 l=4u w=50u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 330 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 680 360 0 0 {name=l38 lab=d1}
C {lab_pin.sym} 720 390 0 1 {name=l39 lab=n1}
C {lab_pin.sym} 720 360 0 1 {name=l40 lab=vdd}
T {matched to MP3} 840 350 0 0 0.2 0.2 {}
T {second stage and compensation} 1460 240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 360 0 0 {name=MP5 l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 330 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1480 360 0 0 {name=l42 lab=n1}
C {lab_pin.sym} 1520 390 0 1 {name=l43 lab=out}
C {lab_pin.sym} 1520 360 0 1 {name=l44 lab=vdd}
T {40/1 um: gm 0.46 mS puts the second pole near 30 MHz} 1640 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1520 520 0 0 {name=RZ w=1e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 490 0 0 {name=l45 lab=n1}
C {lab_pin.sym} 1520 550 0 0 {name=l46 lab=nz}
T {2.6 kOhm, a little above 1/gm of MP5: left-half-plane zero near 60 MHz} 1550 510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1520 660 0 0 {name=CC model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 630 0 0 {name=l47 lab=nz}
C {lab_pin.sym} 1520 690 0 0 {name=l48 lab=out}
T {5.4 pF: unity gain near 9 MHz} 1550 650 0 0 0.2 0.2 {}
T {wire loads} -40 840 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 930 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 900 0 0 {name=l49 lab=inn}
C {lab_pin.sym} 0 960 0 0 {name=l50 lab=vss}
T {summing node route} 30 920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 350 930 0 0 {name=CW2 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 350 900 0 0 {name=l51 lab=out}
C {lab_pin.sym} 350 960 0 0 {name=l52 lab=vss}
T {route to the buffer and Cs} 380 920 0 0 0.2 0.2 {}

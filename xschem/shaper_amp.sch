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
T {Every NMOS current is a multiple of the 4/2 um unit MN1, and every PMOS current a multiple of
the 4/2 um fingers of MP1. Both gate lines are filtered (corners near 80 kHz), so the noise of the
ib chain stays out of the tail, the folding sources and the output stage. The PMOS line's capacitor
goes to VDD, so those gates follow a supply step and their currents do not move.} -40 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP1 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=ib}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdd}
T {8/2 um: takes ib (one reference unit), its Vsg leaves the bias sink room} 140 -310 0 0 0.2 0.2 {}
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
C {sg13g2_pr/rhigh.sym} 420 100 0 0 {name=RP[1:0] w=0.5e-6 l=123.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 70 0 0 {name=l17 lab=ib,rp}
C {lab_pin.sym} 420 130 0 0 {name=l18 lab=rp,pbf}
T {2 rhigh legs, 0.8 MOhm} 450 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 240 0 0 {name=CP model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 210 0 0 {name=l19 lab=pbf}
C {lab_pin.sym} 420 270 0 0 {name=l20 lab=vdd}
T {2 pF to VDD, the PMOS source rail} 450 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -300 0 0 {name=MN2 l=2u w=28u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -330 0 1 {name=l21 lab=tail}
C {lab_pin.sym} 880 -300 0 0 {name=l22 lab=nbf}
C {lab_pin.sym} 920 -270 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 920 -300 0 1 {name=l24 lab=vss}
T {7 units: 18 uA tail, 9 uA in each input} 1040 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -120 0 0 {name=MPL l=2u w=92u ng=23 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -150 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 880 -120 0 0 {name=l26 lab=pbf}
C {lab_pin.sym} 920 -90 0 1 {name=l27 lab=out}
C {lab_pin.sym} 920 -120 0 1 {name=l28 lab=vdd}
T {23 fingers of MP1: 27 uA output load} 1040 -130 0 0 0.2 0.2 {}
T {first stage: folded cascode} -40 420 0 0 0.3 0.3 {}
T {The input drains y1 and y2 sit one Vsg of the cascodes above nbf, a level referred to vss, so a
supply step does not reach the inputs through Cgd of the input pair. The folded currents meet at n1,
one Vgs of MN8 above vss, so the driver's gate and the Miller capacitor are referred to vss as well.
The inp side comes down to n1, as inp must raise the output.} -40 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=MN4 l=2u w=192u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l29 lab=y1}
C {lab_pin.sym} -20 880 0 0 {name=l30 lab=inn}
C {lab_pin.sym} 20 910 0 1 {name=l31 lab=tail}
C {lab_pin.sym} 20 880 0 1 {name=l32 lab=vss}
T {192/2 um in 8 um fingers: gm/Id 30 at 9 uA} 140 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 880 0 0 {name=MN5 l=2u w=192u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 850 0 1 {name=l33 lab=y2}
C {lab_pin.sym} 680 880 0 0 {name=l34 lab=inp}
C {lab_pin.sym} 720 910 0 1 {name=l35 lab=tail}
C {lab_pin.sym} 720 880 0 1 {name=l36 lab=vss}
T {matched to MN4, common centroid} 840 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=MP3 l=2u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} -20 640 0 0 {name=l38 lab=pbf}
C {lab_pin.sym} 20 670 0 1 {name=l39 lab=y1}
C {lab_pin.sym} 20 640 0 1 {name=l40 lab=vdd}
T {12 fingers of MP1: 14 uA, 5 uA of it folded} 140 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 640 0 0 {name=MP4 l=2u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 610 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 680 640 0 0 {name=l42 lab=pbf}
C {lab_pin.sym} 720 670 0 1 {name=l43 lab=y2}
C {lab_pin.sym} 720 640 0 1 {name=l44 lab=vdd}
T {matched to MP3} 840 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 760 0 0 {name=MC1 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 730 0 1 {name=l45 lab=y1}
C {lab_pin.sym} 1380 760 0 0 {name=l46 lab=nbf}
C {lab_pin.sym} 1420 790 0 1 {name=l47 lab=m}
C {lab_pin.sym} 1420 760 0 1 {name=l48 lab=vdd}
T {16/1 um: y1 near 0.77 V at tt, 0.85 V at slow_cold} 1540 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 760 0 0 {name=MC2 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 730 0 1 {name=l49 lab=y2}
C {lab_pin.sym} 2080 760 0 0 {name=l50 lab=nbf}
C {lab_pin.sym} 2120 790 0 1 {name=l51 lab=n1}
C {lab_pin.sym} 2120 760 0 1 {name=l52 lab=vdd}
T {matched to MC1} 2240 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 940 0 0 {name=MN6 l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 910 0 1 {name=l53 lab=m}
C {lab_pin.sym} 1380 940 0 0 {name=l54 lab=m}
C {lab_pin.sym} 1420 970 0 1 {name=l55 lab=t6}
C {lab_pin.sym} 1420 940 0 1 {name=l56 lab=vss}
T {8/2 um, small so that the mirror pole stays high} 1540 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 940 0 0 {name=MN7 l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 910 0 1 {name=l57 lab=n1}
C {lab_pin.sym} 2080 940 0 0 {name=l58 lab=m}
C {lab_pin.sym} 2120 970 0 1 {name=l59 lab=t7}
C {lab_pin.sym} 2120 940 0 1 {name=l60 lab=vss}
T {matched to MN6} 2240 930 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1420 1060 0 0 {name=RT6 w=1e-6 l=38.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1420 1030 0 0 {name=l61 lab=t6}
C {lab_pin.sym} 1420 1090 0 0 {name=l62 lab=vss}
T {10 kOhm: 60 mV of degeneration, so the mirror adds little noise} 1450 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2120 1060 0 0 {name=RT7 w=1e-6 l=38.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2120 1030 0 0 {name=l63 lab=t7}
C {lab_pin.sym} 2120 1090 0 0 {name=l64 lab=vss}
T {10 kOhm} 2150 1050 0 0 0.2 0.2 {}
T {second stage and compensation} 2900 420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 940 0 0 {name=MN8 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 910 0 1 {name=l65 lab=out}
C {lab_pin.sym} 2920 940 0 0 {name=l66 lab=n1}
C {lab_pin.sym} 2960 970 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 2960 940 0 1 {name=l68 lab=vss}
T {20/1 um: gm 0.44 mS at 27 uA} 3080 930 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2960 580 0 0 {name=RZ w=1e-6 l=8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2960 550 0 0 {name=l69 lab=n1}
C {lab_pin.sym} 2960 610 0 0 {name=l70 lab=nz}
T {2.1 kOhm, near 1/gm of MN8: takes out the right-half-plane zero} 2990 570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2960 720 0 0 {name=CC model=cap_cmim w=43e-6 l=43e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2960 690 0 0 {name=l71 lab=nz}
C {lab_pin.sym} 2960 750 0 0 {name=l72 lab=out}
T {2.8 pF: unity loop gain near 7 MHz in the channel} 2990 710 0 0 0.2 0.2 {}
T {wire loads} -40 1260 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 1350 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 1320 0 0 {name=l73 lab=inn}
C {lab_pin.sym} 0 1380 0 0 {name=l74 lab=vss}
T {summing node route} 30 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 350 1350 0 0 {name=CW2 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 350 1320 0 0 {name=l75 lab=out}
C {lab_pin.sym} 350 1380 0 0 {name=l76 lab=vss}
T {route to the buffer and Cs} 380 1340 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -440 -260 0 0 {name=p1 lab=in}
C {iopin.sym} -440 -230 0 0 {name=p2 lab=sum}
C {iopin.sym} -440 -200 0 0 {name=p3 lab=out}
C {iopin.sym} -440 -170 0 0 {name=p4 lab=vss}
T {differentiator} -260 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -200 -200 0 0 {name=CD[49:0] model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
T {Cd, 50 units of Cf (10 pF): the pole-zero ratio is set by unit count, so it holds over process} -170 -230 0 0 0.2 0.2 {}
T {bottom plates on the CSA output, which is driven} -170 -210 0 0 0.2 0.2 {}
C {lab_pin.sym} -200 -230 0 0 {name=l1 lab=a}
C {lab_pin.sym} -200 -170 0 0 {name=l2 lab=in}
C {sg13g2_pr/rhigh.sym} 300 -200 0 0 {name=RPZ w=0.5e-6 l=123.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {Rpz, one Rf leg: Rpz Cd = Rf Cf cancels the feedback pole} 330 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 -230 0 0 {name=l3 lab=a}
C {lab_pin.sym} 300 -170 0 0 {name=l4 lab=in}
C {sg13g2_pr/rppd.sym} -200 0 0 0 {name=RD[4:0] w=0.5e-6 l=38.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {Rd, 5 units of 19.6 kOhm: (Rd || Rpz) Cd = 0.79 us} -170 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} -200 -30 0 0 {name=l5 lab=sum,d[4:1]}
C {lab_pin.sym} -200 30 0 0 {name=l6 lab=d[4:1],a}
T {integrator feedback} -260 120 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -200 200 0 0 {name=RS[15:0] w=0.5e-6 l=38.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {Rs, 16 units: sets the gain, 314 kOhm at tt} -170 180 0 0 0.2 0.2 {}
C {lab_pin.sym} -200 170 0 0 {name=l7 lab=out,s[15:1]}
C {lab_pin.sym} -200 230 0 0 {name=l8 lab=s[15:1],sum}
C {sg13g2_pr/cap_cmim.sym} 300 200 0 0 {name=CS model=cap_cmim w=40.9e-6 l=40.9e-6 m=1 spiceprefix=X}
T {Cs 2.51 pF: Rs Cs = 0.79 us} 330 180 0 0 0.2 0.2 {}
T {bottom plate on the op-amp output} 330 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 170 0 0 {name=l9 lab=sum}
C {lab_pin.sym} 300 230 0 0 {name=l10 lab=out}
T {wire loads} -260 320 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} -200 400 0 0 {name=CW1 model=cparasitic C=30f spiceprefix=X}
T {sum node route to the op-amp} -170 390 0 0 0.2 0.2 {}
C {lab_pin.sym} -200 370 0 0 {name=l11 lab=sum}
C {lab_pin.sym} -200 430 0 0 {name=l12 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 400 0 0 {name=CW2 model=cparasitic C=30f spiceprefix=X}
T {Cd array top plates} 330 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 370 0 0 {name=l13 lab=a}
C {lab_pin.sym} 300 430 0 0 {name=l14 lab=vss}

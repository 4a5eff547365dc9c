v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -440 -260 0 0 {name=p1 lab=in}
C {iopin.sym} -440 -230 0 0 {name=p2 lab=out}
C {iopin.sym} -440 -200 0 0 {name=p3 lab=vss}
T {feedback capacitor} -260 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -200 -200 0 0 {name=C1 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
T {200 fF; top plate on in, bottom plate on the driven node} -170 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} -200 -230 0 0 {name=l1 lab=in}
C {lab_pin.sym} -200 -170 0 0 {name=l2 lab=out}
T {Rf, 50 legs of 400 kOhm} -260 -100 0 0 0.3 0.3 {}
T {The line's own capacitance delays the feedback current, so the legs near out are
bootstrapped. The recovery bench sets the split.} -260 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -200 60 0 0 {name=RG[21:0] w=0.5e-6 l=123.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {legs 1 to 22, body on vss} -170 50 0 0 0.2 0.2 {}
C {lab_pin.sym} -200 30 0 0 {name=l3 lab=n[22:1]}
C {lab_pin.sym} -200 90 0 0 {name=l4 lab=n[21:1],in}
C {sg13g2_pr/rhigh.sym} 100 60 0 0 {name=RB[27:0] w=0.5e-6 l=123.4e-6 model=rhigh body=out spiceprefix=X b=0 m=1}
T {legs 23 to 50, body on out: the guard NWell returns the charge the line borrows} 130 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 30 0 0 {name=l5 lab=out,n[49:23]}
C {lab_pin.sym} 100 90 0 0 {name=l6 lab=n[49:22]}

v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -100 -400 0 0 {name=p1 lab=INP}
C {ipin.sym} -100 -200 0 0 {name=p2 lab=INN}
C {iopin.sym} 200 -330 0 0 {name=p3 lab=VIP}
C {iopin.sym} 200 -270 0 0 {name=p4 lab=VIN}
C {ipin.sym} 960 -200 0 1 {name=p5 lab=VOP}
C {ipin.sym} 960 -400 0 1 {name=p6 lab=VON}
C {iopin.sym} 620 -300 0 0 {name=p7 lab=AVSS}
C {sg13g2_pr/rppd.sym} 100 -400 3 0 {name=RI1
w=10u
l=38.2u
model=rppd
body=AVSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 480 -400 3 0 {name=RF1A
w=10u
l=38.2u
model=rppd
body=AVSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 700 -400 3 0 {name=RF1B
w=10u
l=38.2u
model=rppd
body=AVSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/cap_cmim.sym} 580 -500 3 0 {name=CF1
model=cap_cmim
w=33u
l=33u
m=1
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 100 -200 3 0 {name=RI2
w=10u
l=38.2u
model=rppd
body=AVSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 480 -200 3 0 {name=RF2A
w=10u
l=38.2u
model=rppd
body=AVSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 700 -200 3 0 {name=RF2B
w=10u
l=38.2u
model=rppd
body=AVSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/cap_cmim.sym} 580 -100 3 0 {name=CF2
model=cap_cmim
w=33u
l=33u
m=1
spiceprefix=X}
C {capa.sym} 300 -370 0 0 {name=CW1
m=1
value=20f
lvs_ignore=open}
C {capa.sym} 300 -170 0 0 {name=CW2
m=1
value=20f
lvs_ignore=open}
N -100 -400 70 -400 {lab=INP}
N 130 -400 200 -400 {lab=VIP}
N 200 -400 300 -400 {lab=VIP}
N 300 -400 400 -400 {lab=VIP}
N 400 -400 450 -400 {lab=VIP}
N 510 -400 590 -400 {lab=NF1}
N 590 -400 670 -400 {lab=NF1}
N 730 -400 860 -400 {lab=VON}
N 860 -400 960 -400 {lab=VON}
N 400 -400 400 -500 {lab=VIP}
N 400 -500 550 -500 {lab=VIP}
N 610 -500 860 -500 {lab=VON}
N 860 -500 860 -400 {lab=VON}
N 200 -400 200 -330 {lab=VIP}
N -100 -200 70 -200 {lab=INN}
N 130 -200 200 -200 {lab=VIN}
N 200 -200 300 -200 {lab=VIN}
N 300 -200 400 -200 {lab=VIN}
N 400 -200 450 -200 {lab=VIN}
N 510 -200 590 -200 {lab=NF2}
N 590 -200 670 -200 {lab=NF2}
N 730 -200 860 -200 {lab=VOP}
N 860 -200 960 -200 {lab=VOP}
N 400 -200 400 -100 {lab=VIN}
N 400 -100 550 -100 {lab=VIN}
N 610 -100 860 -100 {lab=VOP}
N 860 -100 860 -200 {lab=VOP}
N 200 -200 200 -270 {lab=VIN}
C {lab_wire.sym} 590 -400 0 0 {name=l1 sig_type=std_logic lab=NF1}
C {lab_pin.sym} 300 -340 0 1 {name=l2 sig_type=std_logic lab=AVSS}
C {lab_wire.sym} 590 -200 0 0 {name=l3 sig_type=std_logic lab=NF2}
C {lab_pin.sym} 300 -140 0 1 {name=l4 sig_type=std_logic lab=AVSS}
T {wire load estimate} 315 -325 0 0 0.2 0.2 {}
T {wire load estimate} 315 -125 0 0 0.2 0.2 {}
T {input resistor 1 kohm,
10 um wide for flicker} -60 -460 0 0 0.2 0.2 {}
T {feedback cap 1.6 pf, cancels the input pole
of the extracted pair without a lead shelf} 640 -545 0 0 0.2 0.2 {}
T {feedback, two matched units
in series for 2 kohm} 760 -360 0 0 0.2 0.2 {}

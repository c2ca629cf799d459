v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {OFFSET BENCH} 0 -520 0 0 0.6 0.6 {}
T {unity gain operating point at zero input, and at plus and minus 1 V differential for headroom and gain} 0 -470 0 0 0.3 0.3 {}
T {SUPPLY, BIAS AND COMMON MODE} 0 -400 0 0 0.4 0.4 {}
T {INPUTS} 0 -140 0 0 0.4 0.4 {}
T {LOADS} 1440 -180 0 0 0.4 0.4 {}
T {FOLLOWERS} 0 360 0 0 0.4 0.4 {}
T {ideal voltage-controlled sources that copy nodes of the block without loading them} 0 400 0 0 0.3 0.3 {}
T {REPLICAS} 0 920 0 0 0.4 0.4 {}
T {named and sized as the block devices whose saturation they report} 0 960 0 0 0.3 0.3 {}
N 40 -300 40 -280 {}
N 40 -220 40 -200 {}
N 200 -300 200 -280 {}
N 200 -220 200 -200 {}
N 360 -300 360 -280 {}
N 360 -220 360 -200 {}
N 40 -50 40 -30 {}
N 40 30 40 50 {}
N 200 -50 200 -30 {}
N 200 30 200 50 {}
N 1160 -220 1160 -200 {}
N 1160 200 1160 220 {}
N 1000 -120 1020 -120 {}
N 1000 -80 1020 -80 {}
N 1000 -40 1020 -40 {}
N 1000 0 1020 0 {}
N 1300 -80 1320 -80 {}
N 1300 -40 1320 -40 {}
N 1000 40 1020 40 {}
N 1300 80 1320 80 {}
N 1000 80 1020 80 {}
N 1000 120 1020 120 {}
N 1480 -110 1480 -90 {}
N 1480 -30 1480 -10 {}
N 1620 -110 1620 -90 {}
N 1620 -30 1620 -10 {}
N 120 490 120 510 {}
N 120 570 120 590 {}
N 320 490 320 510 {}
N 320 570 320 590 {}
N 520 490 520 510 {}
N 520 570 520 590 {}
N 720 490 720 510 {}
N 720 570 720 590 {}
N 920 490 920 510 {}
N 920 570 920 590 {}
N 1120 490 1120 510 {}
N 1120 570 1120 590 {}
N 120 690 120 710 {}
N 120 770 120 790 {}
N 320 690 320 710 {}
N 320 770 320 790 {}
N 520 690 520 710 {}
N 520 770 520 790 {}
N 720 690 720 710 {}
N 720 770 720 790 {}
N 920 690 920 710 {}
N 920 770 920 790 {}
N 180 1070 180 1090 {}
N 120 1120 140 1120 {}
N 180 1120 180 1150 {}
N 180 1150 180 1170 {}
N 540 1070 540 1090 {}
N 480 1120 500 1120 {}
N 540 1120 540 1150 {}
N 540 1150 540 1170 {}
N 900 1070 900 1090 {}
N 840 1120 860 1120 {}
N 900 1120 900 1150 {}
N 900 1150 900 1170 {}
N 1260 1070 1260 1090 {}
N 1200 1120 1220 1120 {}
N 1260 1120 1260 1150 {}
N 1260 1150 1260 1170 {}
N 1620 1070 1620 1090 {}
N 1560 1120 1580 1120 {}
N 1620 1150 1620 1170 {}
N 1620 1120 1740 1120 {}
N 180 1330 180 1350 {}
N 120 1380 140 1380 {}
N 180 1410 180 1430 {}
N 180 1380 300 1380 {}
N 540 1330 540 1350 {}
N 480 1380 500 1380 {}
N 540 1410 540 1430 {}
N 540 1380 660 1380 {}
N 900 1330 900 1350 {}
N 840 1380 860 1380 {}
N 900 1410 900 1430 {}
N 900 1380 1020 1380 {}
N 1260 1330 1260 1350 {}
N 1200 1380 1220 1380 {}
N 1260 1380 1260 1410 {}
N 1260 1410 1260 1430 {}
N 1320 490 1320 510 {}
N 1320 570 1320 590 {}
N 1520 490 1520 510 {}
N 1520 570 1520 590 {}
N 1120 690 1120 710 {}
N 1120 770 1120 790 {}
N 1320 690 1320 710 {}
N 1320 770 1320 790 {}
N 180 1590 180 1610 {}
N 120 1640 140 1640 {}
N 180 1670 180 1690 {}
N 180 1640 300 1640 {}
N 540 1590 540 1610 {}
N 480 1640 500 1640 {}
N 540 1670 540 1690 {}
N 540 1640 660 1640 {}
C {devices/vsource.sym} 40 -250 0 0 {name=VVDD value=\{vdd\}}
C {devices/lab_pin.sym} 40 -300 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/gnd.sym} 40 -200 0 0 {name=l2 lab=GND}
C {devices/isource.sym} 200 -250 0 0 {name=IIBIAS value=10u}
C {devices/lab_pin.sym} 200 -300 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 200 -200 0 1 {name=l4 sig_type=std_logic lab=IBIAS}
C {devices/vsource.sym} 360 -250 0 0 {name=VVCM value=\{vcm\}}
C {devices/lab_pin.sym} 360 -300 0 1 {name=l5 sig_type=std_logic lab=VCM}
C {devices/gnd.sym} 360 -200 0 0 {name=l6 lab=GND}
C {devices/vsource.sym} 40 0 0 0 {name=VINP value=\{vcm+vd/2\}}
C {devices/lab_pin.sym} 40 -50 0 1 {name=l7 sig_type=std_logic lab=INP}
C {devices/gnd.sym} 40 50 0 0 {name=l8 lab=GND}
C {devices/vsource.sym} 200 0 0 0 {name=VINN value=\{vcm-vd/2\}}
C {devices/lab_pin.sym} 200 -50 0 1 {name=l9 sig_type=std_logic lab=INN}
C {devices/gnd.sym} 200 50 0 0 {name=l10 lab=GND}
C {fdda.sym} 1160 0 0 0 {name=xdut}
C {devices/lab_pin.sym} 1160 -220 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/gnd.sym} 1160 220 0 0 {name=l12 lab=GND}
C {devices/lab_pin.sym} 1000 -120 0 0 {name=l13 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 1000 -80 0 0 {name=l14 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1000 -40 0 0 {name=l15 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l16 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1320 -80 0 1 {name=l17 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1320 -40 0 1 {name=l18 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1000 40 0 0 {name=l19 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1320 80 0 1 {name=l20 sig_type=std_logic lab=CMS}
C {devices/lab_pin.sym} 1000 80 0 0 {name=l21 sig_type=std_logic lab=CMS}
C {devices/lab_pin.sym} 1000 120 0 0 {name=l22 sig_type=std_logic lab=IBIAS}
C {devices/capa.sym} 1480 -60 0 0 {name=CLOADP m=1 value=2p}
C {devices/lab_pin.sym} 1480 -110 0 1 {name=l23 sig_type=std_logic lab=OUTP}
C {devices/gnd.sym} 1480 -10 0 0 {name=l24 lab=GND}
C {devices/capa.sym} 1620 -60 0 0 {name=CLOADN m=1 value=2p}
C {devices/lab_pin.sym} 1620 -110 0 1 {name=l25 sig_type=std_logic lab=OUTN}
C {devices/gnd.sym} 1620 -10 0 0 {name=l26 lab=GND}
C {devices/asrc.sym} 120 540 0 0 {name=E_SI1 function="vol='v(xdut.si1)'"}
C {devices/lab_pin.sym} 120 490 0 1 {name=l27 sig_type=std_logic lab=copy_si1}
C {devices/gnd.sym} 120 590 0 0 {name=l28 lab=GND}
C {devices/asrc.sym} 320 540 0 0 {name=E_SI2 function="vol='v(xdut.si2)'"}
C {devices/lab_pin.sym} 320 490 0 1 {name=l29 sig_type=std_logic lab=copy_si2}
C {devices/gnd.sym} 320 590 0 0 {name=l30 lab=GND}
C {devices/asrc.sym} 520 540 0 0 {name=E_SF1 function="vol='v(xdut.sf1)'"}
C {devices/lab_pin.sym} 520 490 0 1 {name=l31 sig_type=std_logic lab=copy_sf1}
C {devices/gnd.sym} 520 590 0 0 {name=l32 lab=GND}
C {devices/asrc.sym} 720 540 0 0 {name=E_SF2 function="vol='v(xdut.sf2)'"}
C {devices/lab_pin.sym} 720 490 0 1 {name=l33 sig_type=std_logic lab=copy_sf2}
C {devices/gnd.sym} 720 590 0 0 {name=l34 lab=GND}
C {devices/asrc.sym} 920 540 0 0 {name=E_N1P function="vol='v(xdut.n1p)'"}
C {devices/lab_pin.sym} 920 490 0 1 {name=l35 sig_type=std_logic lab=copy_n1p}
C {devices/gnd.sym} 920 590 0 0 {name=l36 lab=GND}
C {devices/asrc.sym} 1120 540 0 0 {name=E_N1N function="vol='v(xdut.n1n)'"}
C {devices/lab_pin.sym} 1120 490 0 1 {name=l37 sig_type=std_logic lab=copy_n1n}
C {devices/gnd.sym} 1120 590 0 0 {name=l38 lab=GND}
C {devices/asrc.sym} 120 740 0 0 {name=E_INP function="vol='v(INP)'"}
C {devices/lab_pin.sym} 120 690 0 1 {name=l39 sig_type=std_logic lab=copy_inp}
C {devices/gnd.sym} 120 790 0 0 {name=l40 lab=GND}
C {devices/asrc.sym} 320 740 0 0 {name=E_INN function="vol='v(INN)'"}
C {devices/lab_pin.sym} 320 690 0 1 {name=l41 sig_type=std_logic lab=copy_inn}
C {devices/gnd.sym} 320 790 0 0 {name=l42 lab=GND}
C {devices/asrc.sym} 520 740 0 0 {name=E_OUTP function="vol='v(OUTP)'"}
C {devices/lab_pin.sym} 520 690 0 1 {name=l43 sig_type=std_logic lab=copy_outp}
C {devices/gnd.sym} 520 790 0 0 {name=l44 lab=GND}
C {devices/asrc.sym} 720 740 0 0 {name=E_OUTN function="vol='v(OUTN)'"}
C {devices/lab_pin.sym} 720 690 0 1 {name=l45 sig_type=std_logic lab=copy_outn}
C {devices/gnd.sym} 720 790 0 0 {name=l46 lab=GND}
C {devices/asrc.sym} 920 740 0 0 {name=E_IBIAS function="vol='v(IBIAS)'"}
C {devices/lab_pin.sym} 920 690 0 1 {name=l47 sig_type=std_logic lab=copy_ibias}
C {devices/gnd.sym} 920 790 0 0 {name=l48 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 160 1120 0 0 {name=XM_TAIL1
W=160
L=12
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=""}
C {devices/lab_pin.sym} 180 1070 0 1 {name=l49 sig_type=std_logic lab=copy_si1}
C {devices/lab_pin.sym} 120 1120 0 0 {name=l50 sig_type=std_logic lab=copy_ibias}
C {devices/gnd.sym} 180 1170 0 0 {name=l51 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 1120 0 0 {name=XM_TAIL2
W=160
L=12
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=""}
C {devices/lab_pin.sym} 540 1070 0 1 {name=l52 sig_type=std_logic lab=copy_si2}
C {devices/lab_pin.sym} 480 1120 0 0 {name=l53 sig_type=std_logic lab=copy_ibias}
C {devices/gnd.sym} 540 1170 0 0 {name=l54 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 1120 0 0 {name=XM_TAIL3
W=160
L=12
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=""}
C {devices/lab_pin.sym} 900 1070 0 1 {name=l55 sig_type=std_logic lab=copy_cf1}
C {devices/lab_pin.sym} 840 1120 0 0 {name=l56 sig_type=std_logic lab=copy_ibias}
C {devices/gnd.sym} 900 1170 0 0 {name=l57 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1240 1120 0 0 {name=XM_TAIL4
W=160
L=12
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=""}
C {devices/lab_pin.sym} 1260 1070 0 1 {name=l58 sig_type=std_logic lab=copy_cf2}
C {devices/lab_pin.sym} 1200 1120 0 0 {name=l59 sig_type=std_logic lab=copy_ibias}
C {devices/gnd.sym} 1260 1170 0 0 {name=l60 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 1120 0 0 {name=XM_IN1
W=100
L=5
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=""}
C {devices/lab_pin.sym} 1620 1070 0 1 {name=l61 sig_type=std_logic lab=copy_n1p}
C {devices/lab_pin.sym} 1560 1120 0 0 {name=l62 sig_type=std_logic lab=copy_inp}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l63 sig_type=std_logic lab=copy_si1}
C {devices/lab_pin.sym} 1740 1120 0 1 {name=l64 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 160 1380 0 0 {name=XM_IN2
W=100
L=5
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=""}
C {devices/lab_pin.sym} 180 1330 0 1 {name=l65 sig_type=std_logic lab=copy_n1n}
C {devices/lab_pin.sym} 120 1380 0 0 {name=l66 sig_type=std_logic lab=copy_inn}
C {devices/lab_pin.sym} 180 1430 0 1 {name=l67 sig_type=std_logic lab=copy_si2}
C {devices/lab_pin.sym} 300 1380 0 1 {name=l68 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 1380 0 0 {name=XM_FB1
W=100
L=5
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=""}
C {devices/lab_pin.sym} 540 1330 0 1 {name=l69 sig_type=std_logic lab=copy_n1n}
C {devices/lab_pin.sym} 480 1380 0 0 {name=l70 sig_type=std_logic lab=copy_outp}
C {devices/lab_pin.sym} 540 1430 0 1 {name=l71 sig_type=std_logic lab=copy_sf1}
C {devices/lab_pin.sym} 660 1380 0 1 {name=l72 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 1380 0 0 {name=XM_FB2
W=100
L=5
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=""}
C {devices/lab_pin.sym} 900 1330 0 1 {name=l73 sig_type=std_logic lab=copy_n1p}
C {devices/lab_pin.sym} 840 1380 0 0 {name=l74 sig_type=std_logic lab=copy_outn}
C {devices/lab_pin.sym} 900 1430 0 1 {name=l75 sig_type=std_logic lab=copy_sf2}
C {devices/lab_pin.sym} 1020 1380 0 1 {name=l76 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1240 1380 0 0 {name=XM_SK1
W=80
L=2
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=""}
C {devices/lab_pin.sym} 1260 1330 0 1 {name=l77 sig_type=std_logic lab=copy_outp}
C {devices/lab_pin.sym} 1200 1380 0 0 {name=l78 sig_type=std_logic lab=copy_vsk}
C {devices/gnd.sym} 1260 1430 0 0 {name=l79 lab=GND}
C {devices/asrc.sym} 1320 540 0 0 {name=E_CF1 function="vol='v(xdut.cf1)'"}
C {devices/lab_pin.sym} 1320 490 0 1 {name=l80 sig_type=std_logic lab=copy_cf1}
C {devices/gnd.sym} 1320 590 0 0 {name=l81 lab=GND}
C {devices/asrc.sym} 1520 540 0 0 {name=E_CF2 function="vol='v(xdut.cf2)'"}
C {devices/lab_pin.sym} 1520 490 0 1 {name=l82 sig_type=std_logic lab=copy_cf2}
C {devices/gnd.sym} 1520 590 0 0 {name=l83 lab=GND}
C {devices/asrc.sym} 1120 740 0 0 {name=E_VSK function="vol='v(xdut.vsk)'"}
C {devices/lab_pin.sym} 1120 690 0 1 {name=l84 sig_type=std_logic lab=copy_vsk}
C {devices/gnd.sym} 1120 790 0 0 {name=l85 lab=GND}
C {devices/asrc.sym} 1320 740 0 0 {name=E_VCN function="vol='v(xdut.vcn)'"}
C {devices/lab_pin.sym} 1320 690 0 1 {name=l86 sig_type=std_logic lab=copy_vcn}
C {devices/gnd.sym} 1320 790 0 0 {name=l87 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 160 1640 0 0 {name=XM_CS3
W=40
L=1
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=""}
C {devices/lab_pin.sym} 180 1590 0 1 {name=l88 sig_type=std_logic lab=copy_sf1}
C {devices/lab_pin.sym} 120 1640 0 0 {name=l89 sig_type=std_logic lab=copy_vcn}
C {devices/lab_pin.sym} 180 1690 0 1 {name=l90 sig_type=std_logic lab=copy_cf1}
C {devices/lab_pin.sym} 300 1640 0 1 {name=l91 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 1640 0 0 {name=XM_CS4
W=40
L=1
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=""}
C {devices/lab_pin.sym} 540 1590 0 1 {name=l92 sig_type=std_logic lab=copy_sf2}
C {devices/lab_pin.sym} 480 1640 0 0 {name=l93 sig_type=std_logic lab=copy_vcn}
C {devices/lab_pin.sym} 540 1690 0 1 {name=l94 sig_type=std_logic lab=copy_cf2}
C {devices/lab_pin.sym} 660 1640 0 1 {name=l95 sig_type=std_logic lab=GND}
C {devices/code_shown.sym} 1900 -500 0 0 {name=SIMULATION only_toplevel=false value=".param vcm=2.0 vd=0
.param n1p_start=\{vdd-1.1\} n1n_start=\{vdd-1.1\} m_start=\{vdd-1.95\} vsv_start=\{vdd-1.85\}
.param vint_start=\{vdd-1.55\} vsk_start=0.95
.option reltol=1e-5 vntol=1e-8

* STARTING GUESS
* The block has latched states, and signoff runs ngspice in HSPICE mode, where a DC sweep
* solves every point from scratch as alterparam does. So the nodesets steer each operating
* point to the state in which the outputs follow the input.
* The block's loop and bias nodes get nodesets of their own, read on the schematic at the
* three corners. Without those on m and vsv, Newton can miss the node-1 servo and fall back
* on gmin stepping. The pairs' sources and cf1/cf2 get none, since a guess there sent the
* points at plus and minus 1 V into gmin stepping at ff_cold.
.nodeset v(outp)=\{vcm+vd/2\} v(outn)=\{vcm-vd/2\} v(cms)=\{vcm\}
.nodeset v(xdut.n1p)=\{n1p_start\} v(xdut.n1n)=\{n1n_start\} v(xdut.m)=\{m_start\}
.nodeset v(xdut.vsv)=\{vsv_start\} v(xdut.vint)=\{vint_start\} v(xdut.vsk)=\{vsk_start\}
.nodeset v(xdut.vbp)=\{vdd-1.55\} v(xdut.vcn)=1.4 v(xdut.vref)=\{vdd-1.95\} v(xdut.vrd)=\{vdd-1.1\}
.nodeset v(xdut.su)=0.04

* Where a sample's normal state is gone, Newton runs far off, the sense resistors'
* voltage-dependent model opens and CMS floats, and the run ends on a singular matrix and
* an overflow error. 1 TOhm from every node to ground keeps CMS tied, and moves the figures
* by less than 0.01 uA and 2 uV.
.option rshunt=1e12

.control
set num_threads=1

* ZERO INPUT
* A sample that lands on a latched state prints its real figures, so that it fails its rows.
op
let vos_mv = 1e3 * (v(outp) - v(outn) - v(inp) + v(inn))
let vocm_err_mv = 1e3 * ((v(outp) + v(outn)) / 2 - v(vcm))
let idd_ua = -1e6 * i(vvdd)
let itail_ua = 1e6 * @m.xm_tail1.msky130_fd_pr__nfet_g5v0d10v5[id]
let isink_ua = 1e6 * @m.xm_sk1.msky130_fd_pr__nfet_g5v0d10v5[id]
print vos_mv
print vocm_err_mv
print idd_ua
print itail_ua
print isink_ua

* The points at plus and minus 1 V start from the loop nodes of the zero point, which carry
* the sample's mismatch. A fixed guess there led Newton off into gmin stepping.
set loop_nodes = ( n1p n1n m vsv vint vsk )
foreach node $loop_nodes
  let zero = v(xdut.$node)
  set \{$node\}_zero = $&zero
end

* HEADROOM AND GAIN AT FULL SCALE
* The replicas copy the terminal voltages of the block's tails, cascodes and pair devices.
* We keep the worst margin, the output error at each end (outputs less input) and, as a
* check of the state, the larger of the two errors.
set devices = ( xm_tail1 xm_tail2 xm_tail3 xm_tail4 xm_cs3 xm_cs4 xm_in1 xm_in2 xm_fb1 xm_fb2 )
set worst = 10
set stray = 0
foreach full_scale 1 -1
  alterparam vd=$full_scale
  alterparam n1p_start=$n1p_zero
  alterparam n1n_start=$n1n_zero
  alterparam m_start=$m_zero
  alterparam vsv_start=$vsv_zero
  alterparam vint_start=$vint_zero
  alterparam vsk_start=$vsk_zero
  reset
  op
  let error = v(outp) - v(outn) - v(inp) + v(inn)
  if $full_scale gt 0
    set error_plus = $&error
  else
    set error_minus = $&error
  end
  let strayed = abs(error)
  if strayed gt $stray
    set stray = $&strayed
  end
  foreach device $devices
    let margin = @m.\{$device\}.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.\{$device\}.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
    if margin lt $worst
      set worst = $&margin
    end
  end
end
let sat_margin_mv = 1e3 * $worst
let fullscale_error_mv = 1e3 * $stray
let gain_err_mv = 1e3 * ($error_plus - $error_minus) / 2
print sat_margin_mv
print fullscale_error_mv
print gain_err_mv
.endc"}

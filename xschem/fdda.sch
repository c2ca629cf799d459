v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -700 -1120 0 0 0.6 0.6 {}
T {FIRST STAGE} -300 -1120 0 0 0.6 0.6 {}
T {input pair, feedback pair, loads and CMFB trim slice} -300 -1070 0 0 0.3 0.3 {}
T {SECOND STAGE AND COMPENSATION} 1660 -1120 0 0 0.6 0.6 {}
T {common-source PMOS, NMOS sink, Miller capacitor with nulling resistor} 1660 -1070 0 0 0.3 0.3 {}
T {COMMON-MODE FEEDBACK} -300 -140 0 0 0.6 0.6 {}
T {output sense, error amplifier and its compensation} -300 -90 0 0 0.3 0.3 {}
T {BIAS} 2160 -140 0 0 0.6 0.6 {}
T {IBIAS mirrored to every branch} 2160 -90 0 0 0.3 0.3 {}
T {START-UP} 2900 -140 0 0 0.6 0.6 {}
T {ties node 1 to the feedback tails while the CMFB amplifier is saturated} 2900 -90 0 0 0.3 0.3 {}
N 220 -570 220 -500 {lab=si1}
N 220 -500 220 -410 {lab=si1}
N 220 -500 350 -500 {lab=si1}
N 220 -380 220 -350 {lab=VSS}
N 220 -350 220 -330 {lab=VSS}
N 540 -570 540 -500 {lab=si2}
N 540 -500 540 -410 {lab=si2}
N 410 -500 540 -500 {lab=si2}
N 540 -380 540 -350 {lab=VSS}
N 540 -350 540 -330 {lab=VSS}
N 1020 -570 1020 -500 {lab=sf1}
N 1020 -500 1020 -410 {lab=sf1}
N 1020 -500 1150 -500 {lab=sf1}
N 1020 -380 1020 -350 {lab=VSS}
N 1020 -350 1020 -330 {lab=VSS}
N 1340 -570 1340 -500 {lab=sf2}
N 1340 -500 1340 -410 {lab=sf2}
N 1210 -500 1340 -500 {lab=sf2}
N 1340 -380 1340 -350 {lab=VSS}
N 1340 -350 1340 -330 {lab=VSS}
N 160 -380 180 -380 {lab=IBIAS}
N 580 -380 600 -380 {lab=IBIAS}
N 960 -380 980 -380 {lab=IBIAS}
N 1380 -380 1400 -380 {lab=IBIAS}
N 160 -600 180 -600 {lab=INP}
N 580 -600 600 -600 {lab=INN}
N 960 -600 980 -600 {lab=FBP}
N 1380 -600 1400 -600 {lab=FBN}
N 220 -600 380 -600 {lab=VSS}
N 380 -600 540 -600 {lab=VSS}
N 380 -600 380 -520 {lab=VSS}
N 380 -640 380 -600 {lab=VSS}
N 1020 -600 1180 -600 {lab=VSS}
N 1180 -600 1340 -600 {lab=VSS}
N 1180 -600 1180 -520 {lab=VSS}
N 1180 -640 1180 -600 {lab=VSS}
N 220 -770 220 -700 {lab=n1p}
N 220 -700 220 -630 {lab=n1p}
N 220 -830 220 -800 {lab=VDD}
N 220 -850 220 -830 {lab=VDD}
N 540 -770 540 -700 {lab=n1n}
N 540 -700 540 -630 {lab=n1n}
N 540 -830 540 -800 {lab=VDD}
N 540 -850 540 -830 {lab=VDD}
N 160 -800 180 -800 {lab=vbp}
N 580 -800 600 -800 {lab=vbp}
N 1020 -650 1020 -630 {lab=n1n}
N 1340 -650 1340 -630 {lab=n1p}
N -180 -770 -180 -700 {lab=n1p}
N -180 -700 220 -700 {lab=n1p}
N -180 -870 -180 -830 {lab=st1}
N -180 -950 -180 -930 {lab=VDD}
N -160 -900 -140 -900 {lab=VDD}
N -240 -800 -220 -800 {lab=cmc}
N 940 -770 940 -700 {lab=n1n}
N 540 -700 940 -700 {lab=n1n}
N 940 -870 940 -830 {lab=st2}
N 940 -950 940 -930 {lab=VDD}
N 960 -900 980 -900 {lab=VDD}
N 980 -800 1000 -800 {lab=cmc}
N -180 -800 -60 -800 {lab=VDD}
N 820 -800 940 -800 {lab=VDD}
N 1920 -770 1920 -560 {lab=OUTP}
N 1920 -560 1920 -510 {lab=OUTP}
N 1760 -570 1760 -560 {lab=OUTP}
N 1760 -560 1920 -560 {lab=OUTP}
N 1920 -560 2000 -560 {lab=OUTP}
N 1760 -800 1880 -800 {lab=n1p}
N 1760 -800 1760 -740 {lab=n1p}
N 1720 -800 1760 -800 {lab=n1p}
N 1760 -680 1760 -630 {lab=z1}
N 1780 -710 1800 -710 {lab=VSS}
N 1920 -830 1920 -800 {lab=VDD}
N 1920 -850 1920 -830 {lab=VDD}
N 1920 -480 1920 -450 {lab=VSS}
N 1920 -450 1920 -430 {lab=VSS}
N 1860 -480 1880 -480 {lab=IBIAS}
N 2480 -770 2480 -560 {lab=OUTN}
N 2480 -560 2480 -510 {lab=OUTN}
N 2640 -570 2640 -560 {lab=OUTN}
N 2480 -560 2640 -560 {lab=OUTN}
N 2400 -560 2480 -560 {lab=OUTN}
N 2520 -800 2640 -800 {lab=n1n}
N 2640 -800 2640 -740 {lab=n1n}
N 2640 -800 2680 -800 {lab=n1n}
N 2640 -680 2640 -630 {lab=z2}
N 2600 -710 2620 -710 {lab=VSS}
N 2480 -830 2480 -800 {lab=VDD}
N 2480 -850 2480 -830 {lab=VDD}
N 2480 -480 2480 -450 {lab=VSS}
N 2480 -450 2480 -430 {lab=VSS}
N 2520 -480 2540 -480 {lab=IBIAS}
N 100 40 100 90 {lab=OUTP}
N 100 40 340 40 {lab=OUTP}
N 340 40 340 90 {lab=OUTP}
N 100 150 100 200 {lab=CMS}
N 100 200 340 200 {lab=CMS}
N 340 150 340 200 {lab=CMS}
N 60 120 80 120 {lab=VSS}
N 40 40 100 40 {lab=OUTP}
N 580 40 580 90 {lab=OUTN}
N 580 40 820 40 {lab=OUTN}
N 820 40 820 90 {lab=OUTN}
N 580 150 580 200 {lab=CMS}
N 580 200 820 200 {lab=CMS}
N 820 150 820 200 {lab=CMS}
N 540 120 560 120 {lab=VSS}
N 820 40 880 40 {lab=OUTN}
N 340 200 460 200 {lab=CMS}
N 460 200 580 200 {lab=CMS}
N 460 200 460 260 {lab=CMS}
N 1420 330 1420 400 {lab=sca}
N 1420 400 1420 470 {lab=sca}
N 1420 400 1570 400 {lab=sca}
N 1420 500 1420 530 {lab=VSS}
N 1420 530 1420 550 {lab=VSS}
N 1780 330 1780 400 {lab=scb}
N 1780 400 1780 470 {lab=scb}
N 1630 400 1780 400 {lab=scb}
N 1780 500 1780 530 {lab=VSS}
N 1780 530 1780 550 {lab=VSS}
N 1360 500 1380 500 {lab=IBIAS}
N 1820 500 1840 500 {lab=IBIAS}
N 1360 300 1380 300 {lab=CMX}
N 1820 300 1840 300 {lab=VCM}
N 1420 300 1600 300 {lab=VSS}
N 1600 300 1780 300 {lab=VSS}
N 1600 300 1600 380 {lab=VSS}
N 1600 260 1600 300 {lab=VSS}
N 1460 120 1700 120 {lab=cmd}
N 1700 120 1740 120 {lab=cmd}
N 1700 120 1700 200 {lab=cmd}
N 1700 200 1780 200 {lab=cmd}
N 1780 150 1780 200 {lab=cmd}
N 1780 200 1780 270 {lab=cmd}
N 1420 150 1420 200 {lab=cmc}
N 1420 200 1420 270 {lab=cmc}
N 1420 90 1420 120 {lab=VDD}
N 1420 70 1420 90 {lab=VDD}
N 1780 90 1780 120 {lab=VDD}
N 1780 70 1780 90 {lab=VDD}
N 1160 -10 1160 10 {lab=VDD}
N 1160 70 1160 110 {lab=cmz}
N 1160 170 1160 200 {lab=cmc}
N 1160 200 1420 200 {lab=cmc}
N 1100 200 1160 200 {lab=cmc}
N 1120 140 1140 140 {lab=VSS}
N 2320 380 2400 380 {lab=IBIAS}
N 2400 380 2480 380 {lab=IBIAS}
N 2400 300 2400 380 {lab=IBIAS}
N 2280 300 2400 300 {lab=IBIAS}
N 2280 300 2280 350 {lab=IBIAS}
N 2280 260 2280 300 {lab=IBIAS}
N 2440 180 2480 180 {lab=vbp}
N 2440 180 2440 280 {lab=vbp}
N 2440 280 2520 280 {lab=vbp}
N 2520 210 2520 280 {lab=vbp}
N 2520 280 2520 350 {lab=vbp}
N 2520 280 2600 280 {lab=vbp}
N 2280 380 2280 410 {lab=VSS}
N 2280 410 2280 430 {lab=VSS}
N 2520 380 2520 410 {lab=VSS}
N 2520 410 2520 430 {lab=VSS}
N 2520 150 2520 180 {lab=VDD}
N 2520 130 2520 150 {lab=VDD}
N 3020 160 3020 230 {lab=su}
N 3020 230 3020 300 {lab=su}
N 2960 130 2980 130 {lab=cmd}
N 2960 330 2980 330 {lab=IBIAS}
N 3020 230 3280 230 {lab=su}
N 3320 260 3320 300 {lab=sf2}
N 3320 180 3320 200 {lab=n1p}
N 3320 230 3420 230 {lab=VSS}
N 3620 260 3620 300 {lab=sf1}
N 3620 180 3620 200 {lab=n1n}
N 3620 230 3720 230 {lab=VSS}
N 3560 230 3580 230 {lab=su}
N 3020 100 3020 130 {lab=VDD}
N 3020 80 3020 100 {lab=VDD}
N 3020 330 3020 360 {lab=VSS}
N 3020 360 3020 380 {lab=VSS}
C {devices/iopin.sym} -420 -840 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} -420 -800 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/ipin.sym} -560 -1000 0 0 {name=p3 lab=INP sim_pinnumber=3}
C {devices/ipin.sym} -560 -960 0 0 {name=p4 lab=INN sim_pinnumber=4}
C {devices/ipin.sym} -560 -920 0 0 {name=p5 lab=FBP sim_pinnumber=5}
C {devices/ipin.sym} -560 -880 0 0 {name=p6 lab=FBN sim_pinnumber=6}
C {devices/ipin.sym} -560 -840 0 0 {name=p7 lab=VCM sim_pinnumber=9}
C {devices/ipin.sym} -560 -800 0 0 {name=p8 lab=CMX sim_pinnumber=11}
C {devices/ipin.sym} -560 -760 0 0 {name=p9 lab=IBIAS sim_pinnumber=12}
C {devices/opin.sym} -420 -1000 0 0 {name=p10 lab=OUTP sim_pinnumber=7}
C {devices/opin.sym} -420 -960 0 0 {name=p11 lab=OUTN sim_pinnumber=8}
C {devices/opin.sym} -420 -920 0 0 {name=p12 lab=CMS sim_pinnumber=10}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -600 0 0 {name=XM_IN1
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 -600 0 1 {name=XM_IN2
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -600 0 0 {name=XM_FB1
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1360 -600 0 1 {name=XM_FB2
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -380 0 0 {name=XM_TAIL1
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 -380 0 1 {name=XM_TAIL2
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -380 0 0 {name=XM_TAIL3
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1360 -380 0 1 {name=XM_TAIL4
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
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 380 -500 1 0 {name=XR_DI
L=28
model=res_xhigh_po_1p41
spiceprefix=""
mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1180 -500 1 0 {name=XR_DF
L=28
model=res_xhigh_po_1p41
spiceprefix=""
mult=1}
C {devices/lab_wire.sym} 260 -500 0 0 {name=l13 sig_type=std_logic lab=si1}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 500 -500 0 0 {name=l15 sig_type=std_logic lab=si2}
C {devices/lab_pin.sym} 540 -330 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1060 -500 0 0 {name=l17 sig_type=std_logic lab=sf1}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1300 -500 0 0 {name=l19 sig_type=std_logic lab=sf2}
C {devices/lab_pin.sym} 1340 -330 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 160 -380 0 0 {name=l21 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 600 -380 0 1 {name=l22 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 960 -380 0 0 {name=l23 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1400 -380 0 1 {name=l24 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 160 -600 0 0 {name=l25 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 600 -600 0 1 {name=l26 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 960 -600 0 0 {name=l27 sig_type=std_logic lab=FBP}
C {devices/lab_pin.sym} 1400 -600 0 1 {name=l28 sig_type=std_logic lab=FBN}
C {devices/lab_pin.sym} 380 -640 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 -640 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -800 0 0 {name=XM_LD1
W=144
L=12
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=""}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 -800 0 1 {name=XM_LD2
W=144
L=12
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=""}
C {devices/lab_pin.sym} 220 -850 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 -850 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 160 -800 0 0 {name=l33 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 600 -800 0 1 {name=l34 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1020 -650 0 1 {name=l35 sig_type=std_logic lab=n1n}
C {devices/lab_pin.sym} 1340 -650 0 1 {name=l36 sig_type=std_logic lab=n1p}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 -800 0 0 {name=XM_TR1
W=4
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=""}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 -800 0 1 {name=XM_TR2
W=4
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=""}
C {sky130_fd_pr/res_high_po_0p69.sym} -180 -900 2 0 {name=XR_TR1
L=60
model=res_high_po_0p69
spiceprefix=""
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 940 -900 2 0 {name=XR_TR2
L=60
model=res_high_po_0p69
spiceprefix=""
mult=1}
C {devices/lab_wire.sym} 20 -700 0 0 {name=l37 sig_type=std_logic lab=n1p}
C {devices/lab_pin.sym} -180 -950 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -140 -900 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -240 -800 0 0 {name=l40 sig_type=std_logic lab=cmc}
C {devices/lab_wire.sym} 740 -700 0 0 {name=l41 sig_type=std_logic lab=n1n}
C {devices/lab_pin.sym} 940 -950 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 -900 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1000 -800 0 1 {name=l44 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} -60 -800 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -800 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} -180 -850 0 0 {name=l47 sig_type=std_logic lab=st1}
C {devices/lab_wire.sym} 940 -850 0 0 {name=l48 sig_type=std_logic lab=st2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 -800 0 0 {name=XM_OUT1
W=40
L=0.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=""}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 -480 0 0 {name=XM_SK1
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2500 -800 0 1 {name=XM_OUT2
W=40
L=0.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=""}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 -480 0 1 {name=XM_SK2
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
C {sky130_fd_pr/res_high_po_1p41.sym} 1760 -710 2 0 {name=XR_Z1
L=4
model=res_high_po_1p41
spiceprefix=""
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 2640 -710 2 1 {name=XR_Z2
L=4
model=res_high_po_1p41
spiceprefix=""
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 -600 0 0 {name=XC_C1
model=cap_mim_m3_1
W=14
L=14
MF=1
spiceprefix=""}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2640 -600 0 0 {name=XC_C2
model=cap_mim_m3_1
W=14
L=14
MF=1
spiceprefix=""}
C {devices/lab_pin.sym} 2000 -560 0 1 {name=l49 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1720 -800 0 0 {name=l50 sig_type=std_logic lab=n1p}
C {devices/lab_wire.sym} 1760 -655 0 0 {name=l51 sig_type=std_logic lab=z1}
C {devices/lab_pin.sym} 1800 -710 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 -850 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1920 -430 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1860 -480 0 0 {name=l55 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 2400 -560 0 0 {name=l56 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 2680 -800 0 1 {name=l57 sig_type=std_logic lab=n1n}
C {devices/lab_wire.sym} 2640 -655 0 0 {name=l58 sig_type=std_logic lab=z2}
C {devices/lab_pin.sym} 2600 -710 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2480 -850 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2480 -430 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2540 -480 0 1 {name=l62 sig_type=std_logic lab=IBIAS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 100 120 2 1 {name=XR_S1
L=100
model=res_xhigh_po_0p69
spiceprefix=""
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 120 2 1 {name=XC_S1
model=cap_mim_m3_1
W=5
L=5
MF=1
spiceprefix=""}
C {devices/lab_pin.sym} 60 120 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 40 40 0 0 {name=l64 sig_type=std_logic lab=OUTP}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 580 120 2 1 {name=XR_S2
L=100
model=res_xhigh_po_0p69
spiceprefix=""
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 120 2 1 {name=XC_S2
model=cap_mim_m3_1
W=5
L=5
MF=1
spiceprefix=""}
C {devices/lab_pin.sym} 540 120 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 40 0 1 {name=l66 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 460 260 0 1 {name=l67 sig_type=std_logic lab=CMS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 300 0 0 {name=XM_CA
W=10
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=""}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 300 0 1 {name=XM_CB
W=10
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=""}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 500 0 0 {name=XM_CT1
W=37
L=12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=""}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 500 0 1 {name=XM_CT2
W=37
L=12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=""}
C {sky130_fd_pr/res_high_po_0p69.sym} 1600 400 1 0 {name=XR_CA
L=100
model=res_high_po_0p69
spiceprefix=""
mult=1}
C {devices/lab_wire.sym} 1460 400 0 0 {name=l68 sig_type=std_logic lab=sca}
C {devices/lab_pin.sym} 1420 550 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1740 400 0 0 {name=l70 sig_type=std_logic lab=scb}
C {devices/lab_pin.sym} 1780 550 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1360 500 0 0 {name=l72 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1840 500 0 1 {name=l73 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1360 300 0 0 {name=l74 sig_type=std_logic lab=CMX}
C {devices/lab_pin.sym} 1840 300 0 1 {name=l75 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1600 260 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1440 120 0 1 {name=XM_CD
W=8
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=""}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1760 120 0 0 {name=XM_CE
W=8
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=""}
C {devices/lab_wire.sym} 1740 200 0 0 {name=l77 sig_type=std_logic lab=cmd}
C {devices/lab_pin.sym} 1420 70 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1780 70 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 40 0 0 {name=XC_CM
model=cap_mim_m3_1
W=32
L=32
MF=1
spiceprefix=""}
C {sky130_fd_pr/res_high_po_0p69.sym} 1160 140 0 0 {name=XR_CM
L=100
model=res_high_po_0p69
spiceprefix=""
mult=1}
C {devices/lab_pin.sym} 1160 -10 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 1160 90 0 0 {name=l81 sig_type=std_logic lab=cmz}
C {devices/lab_pin.sym} 1100 200 0 0 {name=l82 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 1120 140 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 380 0 1 {name=XM_BN
W=53
L=12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=""}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 380 0 0 {name=XM_BM
W=53
L=12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=""}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2500 180 0 0 {name=XM_BP
W=27
L=12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=""}
C {devices/lab_pin.sym} 2280 260 0 1 {name=l84 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 2600 280 0 1 {name=l85 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2280 430 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2520 430 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2520 130 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 130 0 0 {name=XM_SP
W=8
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=""}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 330 0 0 {name=XM_SD
W=58
L=12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=""}
C {devices/lab_pin.sym} 2960 130 0 0 {name=l89 sig_type=std_logic lab=cmd}
C {devices/lab_pin.sym} 2960 330 0 0 {name=l90 sig_type=std_logic lab=IBIAS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3300 230 0 0 {name=XM_SW1
W=2
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=""}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3600 230 0 0 {name=XM_SW2
W=2
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=""}
C {devices/lab_wire.sym} 3140 230 0 0 {name=l91 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 3320 300 0 1 {name=l92 sig_type=std_logic lab=sf2}
C {devices/lab_pin.sym} 3320 180 0 1 {name=l93 sig_type=std_logic lab=n1p}
C {devices/lab_pin.sym} 3420 230 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3620 300 0 1 {name=l97 sig_type=std_logic lab=sf1}
C {devices/lab_pin.sym} 3620 180 0 1 {name=l98 sig_type=std_logic lab=n1n}
C {devices/lab_pin.sym} 3720 230 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3560 230 0 0 {name=l102 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 3020 80 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3020 380 0 1 {name=l104 sig_type=std_logic lab=VSS}

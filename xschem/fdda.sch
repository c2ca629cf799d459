v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -700 -1320 0 0 0.6 0.6 {}
T {FIRST STAGE} -300 -1320 0 0 0.6 0.6 {}
T {input and feedback pairs on split tails with degeneration, cascoded feedback tails, PMOS loads} -300 -1270 0 0 0.3 0.3 {}
T {NODE-1 HOLD AND OUTPUT-CURRENT SERVO} 1500 -1320 0 0 0.6 0.6 {}
T {midpoint m of node 1 drives the hold slice, and a servo sets m from a replica of the output device through vsv} 1500 -1270 0 0 0.3 0.3 {}
T {SECOND STAGE AND COMPENSATION} 3500 -1320 0 0 0.6 0.6 {}
T {common-source PMOS, sinks mirrored from the replica diode vsk, Miller capacitor with nulling resistor} 3500 -1270 0 0 0.3 0.3 {}
T {COMMON-MODE FEEDBACK} -300 -200 0 0 0.6 0.6 {}
T {output sense, proportional path and integrator of the error amplifier, steering vsk} -300 -150 0 0 0.3 0.3 {}
T {BIAS} 3100 -200 0 0 0.6 0.6 {}
T {IBIAS diode and the vbp and vcn bias nodes} 3100 -150 0 0 0.3 0.3 {}
T {START-UP} 3900 -200 0 0 0.6 0.6 {}
T {ties node 1 to the feedback pair's sources while the sink gate vsk is low} 3900 -150 0 0 0.3 0.3 {}
N 20 -950 20 -970 {lab=n1p}
N -20 -920 -40 -920 {lab=INP}
N 20 -890 20 -870 {lab=si1}
N 20 -920 140 -920 {lab=VSS}
N 380 -950 380 -970 {lab=n1n}
N 420 -920 440 -920 {lab=INN}
N 380 -890 380 -870 {lab=si2}
N 380 -920 260 -920 {lab=VSS}
N 820 -950 820 -970 {lab=n1n}
N 780 -920 760 -920 {lab=FBP}
N 820 -890 820 -870 {lab=sf1}
N 820 -920 940 -920 {lab=VSS}
N 1180 -950 1180 -970 {lab=n1p}
N 1220 -920 1240 -920 {lab=FBN}
N 1180 -890 1180 -870 {lab=sf2}
N 1180 -920 1060 -920 {lab=VSS}
N 20 -630 20 -650 {lab=si1}
N -20 -600 -40 -600 {lab=IBIAS}
N 20 -570 20 -550 {lab=VSS}
N 20 -600 20 -570 {lab=VSS}
N 380 -630 380 -650 {lab=si2}
N 420 -600 440 -600 {lab=IBIAS}
N 380 -570 380 -550 {lab=VSS}
N 380 -600 380 -570 {lab=VSS}
N 820 -790 820 -810 {lab=sf1}
N 780 -760 760 -760 {lab=vcn}
N 820 -730 820 -710 {lab=cf1}
N 820 -760 940 -760 {lab=VSS}
N 820 -630 820 -650 {lab=cf1}
N 780 -600 760 -600 {lab=IBIAS}
N 820 -570 820 -550 {lab=VSS}
N 820 -600 820 -570 {lab=VSS}
N 1180 -790 1180 -810 {lab=sf2}
N 1220 -760 1240 -760 {lab=vcn}
N 1180 -730 1180 -710 {lab=cf2}
N 1180 -760 1060 -760 {lab=VSS}
N 1180 -630 1180 -650 {lab=cf2}
N 1220 -600 1240 -600 {lab=IBIAS}
N 1180 -570 1180 -550 {lab=VSS}
N 1180 -600 1180 -570 {lab=VSS}
N 170 -460 150 -460 {lab=si1}
N 230 -460 250 -460 {lab=si2}
N 200 -480 200 -500 {lab=VSS}
N 970 -460 950 -460 {lab=sf1}
N 1030 -460 1050 -460 {lab=sf2}
N 1000 -480 1000 -500 {lab=VSS}
N 20 -1070 20 -1050 {lab=n1p}
N -20 -1100 -40 -1100 {lab=vbp}
N 20 -1130 20 -1150 {lab=VDD}
N 20 -1100 20 -1130 {lab=VDD}
N 380 -1070 380 -1050 {lab=n1n}
N 420 -1100 440 -1100 {lab=vbp}
N 380 -1130 380 -1150 {lab=VDD}
N 380 -1100 380 -1130 {lab=VDD}
N 1670 -920 1650 -920 {lab=n1p}
N 1730 -920 1790 -920 {lab=m}
N 1700 -940 1700 -960 {lab=VSS}
N 1850 -920 1870 -920 {lab=n1n}
N 1820 -940 1820 -960 {lab=VSS}
N 1670 -720 1650 -720 {lab=n1p}
N 1730 -720 1790 -720 {lab=m}
N 1850 -720 1870 -720 {lab=n1n}
N 1760 -570 1760 -590 {lab=m}
N 1720 -540 1700 -540 {lab=IBIAS}
N 1760 -510 1760 -490 {lab=VSS}
N 1760 -540 1760 -510 {lab=VSS}
N 1620 -1070 1620 -1050 {lab=n1p}
N 1580 -1100 1560 -1100 {lab=m}
N 1620 -1130 1620 -1150 {lab=VDD}
N 1620 -1100 1620 -1130 {lab=VDD}
N 1900 -1070 1900 -1050 {lab=n1n}
N 1940 -1100 1960 -1100 {lab=m}
N 1900 -1130 1900 -1150 {lab=VDD}
N 1900 -1100 1900 -1130 {lab=VDD}
N 2220 -1070 2220 -1050 {lab=vrd}
N 2180 -1100 2160 -1100 {lab=vrd}
N 2220 -1130 2220 -1150 {lab=VDD}
N 2220 -1100 2220 -1130 {lab=VDD}
N 2220 -970 2220 -990 {lab=vrd}
N 2220 -910 2220 -890 {lab=vref}
N 2240 -940 2260 -940 {lab=VSS}
N 2220 -810 2220 -830 {lab=vref}
N 2180 -780 2160 -780 {lab=IBIAS}
N 2220 -750 2220 -730 {lab=VSS}
N 2220 -780 2220 -750 {lab=VSS}
N 2520 -910 2520 -890 {lab=vda}
N 2480 -940 2460 -940 {lab=m}
N 2520 -970 2520 -990 {lab=sva}
N 2520 -940 2640 -940 {lab=VDD}
N 2880 -910 2880 -890 {lab=vsv}
N 2920 -940 2940 -940 {lab=vref}
N 2880 -970 2880 -990 {lab=sva}
N 2880 -940 2760 -940 {lab=VDD}
N 2700 -1070 2700 -1050 {lab=sva}
N 2660 -1100 2640 -1100 {lab=vrd}
N 2700 -1130 2700 -1150 {lab=VDD}
N 2700 -1100 2700 -1130 {lab=VDD}
N 2520 -810 2520 -830 {lab=vda}
N 2480 -780 2460 -780 {lab=vda}
N 2520 -750 2520 -730 {lab=VSS}
N 2520 -780 2520 -750 {lab=VSS}
N 2880 -810 2880 -830 {lab=vsv}
N 2920 -780 2940 -780 {lab=vda}
N 2880 -750 2880 -730 {lab=VSS}
N 2880 -780 2880 -750 {lab=VSS}
N 3060 -810 3060 -830 {lab=vsv}
N 3060 -750 3060 -730 {lab=VSS}
N 2520 -570 2520 -550 {lab=n1p}
N 2480 -600 2460 -600 {lab=vsv}
N 2520 -630 2520 -650 {lab=VDD}
N 2520 -600 2520 -630 {lab=VDD}
N 2880 -570 2880 -550 {lab=n1n}
N 2920 -600 2940 -600 {lab=vsv}
N 2880 -630 2880 -650 {lab=VDD}
N 2880 -600 2880 -630 {lab=VDD}
N 3880 -1070 3880 -1050 {lab=OUTP}
N 3840 -1100 3820 -1100 {lab=n1p}
N 3880 -1130 3880 -1150 {lab=VDD}
N 3880 -1100 3880 -1130 {lab=VDD}
N 4680 -1070 4680 -1050 {lab=OUTN}
N 4720 -1100 4740 -1100 {lab=n1n}
N 4680 -1130 4680 -1150 {lab=VDD}
N 4680 -1100 4680 -1130 {lab=VDD}
N 3880 -950 3880 -970 {lab=OUTP}
N 3840 -920 3820 -920 {lab=vsk}
N 3880 -890 3880 -870 {lab=VSS}
N 3880 -920 3880 -890 {lab=VSS}
N 4680 -950 4680 -970 {lab=OUTN}
N 4720 -920 4740 -920 {lab=vsk}
N 4680 -890 4680 -870 {lab=VSS}
N 4680 -920 4680 -890 {lab=VSS}
N 4140 -1070 4140 -1050 {lab=vsk}
N 4100 -1100 4080 -1100 {lab=n1p}
N 4140 -1130 4140 -1150 {lab=VDD}
N 4140 -1100 4140 -1130 {lab=VDD}
N 4420 -1070 4420 -1050 {lab=vsk}
N 4460 -1100 4480 -1100 {lab=n1n}
N 4420 -1130 4420 -1150 {lab=VDD}
N 4420 -1100 4420 -1130 {lab=VDD}
N 4280 -950 4280 -970 {lab=vsk}
N 4240 -920 4220 -920 {lab=vsk}
N 4280 -890 4280 -870 {lab=VSS}
N 4280 -920 4280 -890 {lab=VSS}
N 3730 -700 3710 -700 {lab=n1p}
N 3760 -720 3760 -740 {lab=VSS}
N 4830 -700 4850 -700 {lab=n1n}
N 4800 -720 4800 -740 {lab=VSS}
N 3850 -700 3790 -700 {lab=z1}
N 3910 -700 3930 -700 {lab=OUTP}
N 4710 -700 4770 -700 {lab=z2}
N 4650 -700 4630 -700 {lab=OUTN}
N 140 30 140 10 {lab=OUTP}
N 140 90 140 110 {lab=CMS}
N 120 60 100 60 {lab=VSS}
N -100 90 -100 110 {lab=CMS}
N -100 30 -100 10 {lab=OUTP}
N 380 30 380 10 {lab=OUTN}
N 380 90 380 110 {lab=CMS}
N 360 60 340 60 {lab=VSS}
N 620 90 620 110 {lab=CMS}
N 620 30 620 10 {lab=OUTN}
N 920 170 920 150 {lab=cma}
N 880 200 860 200 {lab=CMX}
N 920 230 920 250 {lab=sca}
N 920 200 1040 200 {lab=VSS}
N 1280 170 1280 150 {lab=VDD}
N 1320 200 1340 200 {lab=VCM}
N 1280 230 1280 250 {lab=scb}
N 1280 200 1160 200 {lab=VSS}
N 920 330 920 310 {lab=sca}
N 880 360 860 360 {lab=IBIAS}
N 920 390 920 410 {lab=VSS}
N 920 360 920 390 {lab=VSS}
N 1280 330 1280 310 {lab=scb}
N 1320 360 1340 360 {lab=IBIAS}
N 1280 390 1280 410 {lab=VSS}
N 1280 360 1280 390 {lab=VSS}
N 1070 480 1050 480 {lab=sca}
N 1130 480 1150 480 {lab=scb}
N 1100 460 1100 440 {lab=VSS}
N 920 70 920 90 {lab=cma}
N 880 40 860 40 {lab=cma}
N 920 10 920 -10 {lab=VDD}
N 920 40 920 10 {lab=VDD}
N 1280 70 1280 90 {lab=vsk}
N 1320 40 1340 40 {lab=cma}
N 1280 10 1280 -10 {lab=VDD}
N 1280 40 1280 10 {lab=VDD}
N 1580 170 1580 150 {lab=vsk}
N 1540 200 1520 200 {lab=IBIAS}
N 1580 230 1580 250 {lab=VSS}
N 1580 200 1580 230 {lab=VSS}
N 1920 170 1920 150 {lab=cia}
N 1880 200 1860 200 {lab=VCM}
N 1920 230 1920 250 {lab=sia}
N 1920 200 2040 200 {lab=VSS}
N 2280 170 2280 150 {lab=vint}
N 2320 200 2340 200 {lab=CMX}
N 2280 230 2280 250 {lab=sia}
N 2280 200 2160 200 {lab=VSS}
N 2100 330 2100 310 {lab=sia}
N 2060 360 2040 360 {lab=IBIAS}
N 2100 390 2100 410 {lab=VSS}
N 2100 360 2100 390 {lab=VSS}
N 1920 70 1920 90 {lab=cia}
N 1880 40 1860 40 {lab=cia}
N 1920 10 1920 -10 {lab=VDD}
N 1920 40 1920 10 {lab=VDD}
N 2280 70 2280 90 {lab=vint}
N 2320 40 2340 40 {lab=cia}
N 2280 10 2280 -10 {lab=VDD}
N 2280 40 2280 10 {lab=VDD}
N 2480 10 2480 -10 {lab=VDD}
N 2480 70 2480 90 {lab=vint}
N 2700 70 2700 90 {lab=cil}
N 2660 40 2640 40 {lab=vbp}
N 2700 10 2700 -10 {lab=VDD}
N 2700 40 2700 10 {lab=VDD}
N 2700 230 2700 250 {lab=vsk}
N 2660 200 2640 200 {lab=vint}
N 2700 170 2700 150 {lab=cil}
N 2700 200 2820 200 {lab=VDD}
N 3380 170 3380 150 {lab=vbp}
N 3340 200 3320 200 {lab=IBIAS}
N 3380 230 3380 250 {lab=VSS}
N 3380 200 3380 230 {lab=VSS}
N 3380 70 3380 90 {lab=vbp}
N 3340 40 3320 40 {lab=vbp}
N 3380 10 3380 -10 {lab=VDD}
N 3380 40 3380 10 {lab=VDD}
N 3040 170 3040 150 {lab=IBIAS}
N 3080 200 3100 200 {lab=IBIAS}
N 3040 230 3040 250 {lab=VSS}
N 3040 200 3040 230 {lab=VSS}
N 3620 70 3620 90 {lab=vcn}
N 3580 40 3560 40 {lab=vbp}
N 3620 10 3620 -10 {lab=VDD}
N 3620 40 3620 10 {lab=VDD}
N 3620 170 3620 150 {lab=vcn}
N 3580 200 3560 200 {lab=vcn}
N 3620 230 3620 250 {lab=VSS}
N 3620 200 3620 230 {lab=VSS}
N 4020 70 4020 90 {lab=su}
N 3980 40 3960 40 {lab=vbp}
N 4020 10 4020 -10 {lab=VDD}
N 4020 40 4020 10 {lab=VDD}
N 4020 170 4020 150 {lab=su}
N 3980 200 3960 200 {lab=vsk}
N 4020 230 4020 250 {lab=VSS}
N 4020 200 4020 230 {lab=VSS}
N 4280 90 4280 70 {lab=n1p}
N 4240 120 4220 120 {lab=su}
N 4280 150 4280 170 {lab=sf2}
N 4280 120 4400 120 {lab=VSS}
N 4680 90 4680 70 {lab=n1n}
N 4640 120 4620 120 {lab=su}
N 4680 150 4680 170 {lab=sf1}
N 4680 120 4800 120 {lab=VSS}
N 3260 -810 3260 -830 {lab=VDD}
N 3220 -780 3200 -780 {lab=vrd}
N 3260 -750 3260 -730 {lab=vsv}
N 3260 -780 3300 -780 {lab=VSS}
C {devices/iopin.sym} -420 -1200 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} -420 -1160 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/ipin.sym} -560 -1200 0 0 {name=p3 lab=INP sim_pinnumber=3}
C {devices/ipin.sym} -560 -1160 0 0 {name=p4 lab=INN sim_pinnumber=4}
C {devices/ipin.sym} -560 -1120 0 0 {name=p5 lab=FBP sim_pinnumber=5}
C {devices/ipin.sym} -560 -1080 0 0 {name=p6 lab=FBN sim_pinnumber=6}
C {devices/ipin.sym} -560 -1040 0 0 {name=p7 lab=VCM sim_pinnumber=9}
C {devices/ipin.sym} -560 -1000 0 0 {name=p8 lab=CMX sim_pinnumber=11}
C {devices/ipin.sym} -560 -960 0 0 {name=p9 lab=IBIAS sim_pinnumber=12}
C {devices/opin.sym} -420 -1120 0 0 {name=p10 lab=OUTP sim_pinnumber=7}
C {devices/opin.sym} -420 -1080 0 0 {name=p11 lab=OUTN sim_pinnumber=8}
C {devices/opin.sym} -420 -1040 0 0 {name=p12 lab=CMS sim_pinnumber=10}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -920 0 0 {name=XM_IN1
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -920 0 1 {name=XM_IN2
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -920 0 0 {name=XM_FB1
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -920 0 1 {name=XM_FB2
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -600 0 0 {name=XM_TAIL1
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -600 0 1 {name=XM_TAIL2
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -760 0 0 {name=XM_CS3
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -600 0 0 {name=XM_TAIL3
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -760 0 1 {name=XM_CS4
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -600 0 1 {name=XM_TAIL4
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
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 -460 1 0 {name=XR_DI
L=28
model=res_xhigh_po_1p41
spiceprefix=""
mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1000 -460 1 0 {name=XR_DF
L=28
model=res_xhigh_po_1p41
spiceprefix=""
mult=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -1100 0 0 {name=XM_LD1
W=157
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -1100 0 1 {name=XM_LD2
W=157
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
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1700 -920 1 0 {name=XR_H1
L=200
model=res_xhigh_po_0p69
spiceprefix=""
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1820 -920 3 1 {name=XR_H2
L=200
model=res_xhigh_po_0p69
spiceprefix=""
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -720 3 0 {name=XC_H1
model=cap_mim_m3_1
W=4
L=4
MF=1
spiceprefix=""}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 -720 1 1 {name=XC_H2
model=cap_mim_m3_1
W=4
L=4
MF=1
spiceprefix=""}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1740 -540 0 0 {name=XM_HB
W=14.6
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -1100 0 0 {name=XM_TR1
W=4
L=20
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1920 -1100 0 1 {name=XM_TR2
W=4
L=20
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 -1100 0 0 {name=XM_RF
W=1.3
L=0.5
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
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 2220 -940 2 0 {name=XR_RR
L=77
model=res_xhigh_po_0p69
spiceprefix=""
mult=1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 -780 0 0 {name=XM_RB
W=19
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2500 -940 0 0 {name=XM_VA
W=1
L=20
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2900 -940 0 1 {name=XM_VB
W=1
L=20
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2680 -1100 0 0 {name=XM_VT
W=0.5
L=0.5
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 -780 0 0 {name=XM_VC
W=2
L=4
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2900 -780 0 1 {name=XM_VD
W=2
L=4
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 3060 -780 0 0 {name=XC_V
model=cap_mim_m3_1
W=12
L=12
MF=1
spiceprefix=""}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2500 -600 0 0 {name=XM_TT1
W=1
L=20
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2900 -600 0 1 {name=XM_TT2
W=1
L=20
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3860 -1100 0 0 {name=XM_OUT1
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4700 -1100 0 1 {name=XM_OUT2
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3860 -920 0 0 {name=XM_SK1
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4700 -920 0 1 {name=XM_SK2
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4120 -1100 0 0 {name=XM_RP1
W=4
L=0.5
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4440 -1100 0 1 {name=XM_RP2
W=4
L=0.5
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4260 -920 0 0 {name=XM_SKD
W=20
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
C {sky130_fd_pr/res_high_po_1p41.sym} 3760 -700 1 0 {name=XR_Z1
L=4
model=res_high_po_1p41
spiceprefix=""
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 4800 -700 3 1 {name=XR_Z2
L=4
model=res_high_po_1p41
spiceprefix=""
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3880 -700 3 0 {name=XC_C1
model=cap_mim_m3_1
W=16
L=16
MF=1
spiceprefix=""}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4680 -700 1 1 {name=XC_C2
model=cap_mim_m3_1
W=16
L=16
MF=1
spiceprefix=""}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 140 60 2 1 {name=XR_S1
L=100
model=res_xhigh_po_0p69
spiceprefix=""
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 60 2 1 {name=XC_S1
model=cap_mim_m3_1
W=5
L=5
MF=1
spiceprefix=""}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 380 60 2 1 {name=XR_S2
L=100
model=res_xhigh_po_0p69
spiceprefix=""
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 60 2 1 {name=XC_S2
model=cap_mim_m3_1
W=5
L=5
MF=1
spiceprefix=""}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 200 0 0 {name=XM_CA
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 200 0 1 {name=XM_CB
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 360 0 0 {name=XM_CT1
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 360 0 1 {name=XM_CT2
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
C {sky130_fd_pr/res_high_po_0p69.sym} 1100 480 1 0 {name=XR_CA
L=2
model=res_high_po_0p69
spiceprefix=""
mult=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 40 0 0 {name=XM_CE
W=4
L=1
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 40 0 1 {name=XM_CD
W=4
L=1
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 200 0 0 {name=XM_CK
W=90
L=12
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=""}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 200 0 0 {name=XM_IA
W=2
L=8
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 200 0 1 {name=XM_IB
W=2
L=8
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2080 360 0 0 {name=XM_IT
W=21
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 40 0 0 {name=XM_IC
W=2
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2300 40 0 1 {name=XM_ID
W=2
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 2480 40 0 0 {name=XC_I
model=cap_mim_m3_1
W=22
L=22
MF=1
spiceprefix=""}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2680 40 0 0 {name=XM_CL
W=21.6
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2680 200 0 0 {name=XM_CI
W=10
L=10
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3360 200 0 0 {name=XM_BM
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3360 40 0 0 {name=XM_BP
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3060 200 0 1 {name=XM_BN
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3600 40 0 0 {name=XM_CP
W=6.75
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3600 200 0 0 {name=XM_CN
W=2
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4000 40 0 0 {name=XM_SP
W=1.4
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4000 200 0 0 {name=XM_SN
W=2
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4260 120 0 0 {name=XM_SW1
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4660 120 0 0 {name=XM_SW2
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
C {devices/lab_pin.sym} 20 -970 0 1 {name=l1 sig_type=std_logic lab=n1p}
C {devices/lab_pin.sym} -40 -920 0 0 {name=l2 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 20 -870 0 1 {name=l3 sig_type=std_logic lab=si1}
C {devices/lab_pin.sym} 140 -920 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 -970 0 0 {name=l5 sig_type=std_logic lab=n1n}
C {devices/lab_pin.sym} 440 -920 0 1 {name=l6 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 380 -870 0 0 {name=l7 sig_type=std_logic lab=si2}
C {devices/lab_pin.sym} 260 -920 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 -970 0 1 {name=l9 sig_type=std_logic lab=n1n}
C {devices/lab_pin.sym} 760 -920 0 0 {name=l10 sig_type=std_logic lab=FBP}
C {devices/lab_pin.sym} 820 -870 0 1 {name=l11 sig_type=std_logic lab=sf1}
C {devices/lab_pin.sym} 940 -920 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 -970 0 0 {name=l13 sig_type=std_logic lab=n1p}
C {devices/lab_pin.sym} 1240 -920 0 1 {name=l14 sig_type=std_logic lab=FBN}
C {devices/lab_pin.sym} 1180 -870 0 0 {name=l15 sig_type=std_logic lab=sf2}
C {devices/lab_pin.sym} 1060 -920 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -650 0 1 {name=l17 sig_type=std_logic lab=si1}
C {devices/lab_pin.sym} -40 -600 0 0 {name=l18 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 20 -550 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 -650 0 0 {name=l20 sig_type=std_logic lab=si2}
C {devices/lab_pin.sym} 440 -600 0 1 {name=l21 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 380 -550 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 -810 0 1 {name=l23 sig_type=std_logic lab=sf1}
C {devices/lab_pin.sym} 760 -760 0 0 {name=l24 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 820 -710 0 1 {name=l25 sig_type=std_logic lab=cf1}
C {devices/lab_pin.sym} 940 -760 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 -650 0 1 {name=l27 sig_type=std_logic lab=cf1}
C {devices/lab_pin.sym} 760 -600 0 0 {name=l28 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 820 -550 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 -810 0 0 {name=l30 sig_type=std_logic lab=sf2}
C {devices/lab_pin.sym} 1240 -760 0 1 {name=l31 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1180 -710 0 0 {name=l32 sig_type=std_logic lab=cf2}
C {devices/lab_pin.sym} 1060 -760 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 -650 0 0 {name=l34 sig_type=std_logic lab=cf2}
C {devices/lab_pin.sym} 1240 -600 0 1 {name=l35 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1180 -550 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 150 -460 0 0 {name=l37 sig_type=std_logic lab=si1}
C {devices/lab_pin.sym} 250 -460 0 1 {name=l38 sig_type=std_logic lab=si2}
C {devices/lab_pin.sym} 200 -500 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 950 -460 0 0 {name=l40 sig_type=std_logic lab=sf1}
C {devices/lab_pin.sym} 1050 -460 0 1 {name=l41 sig_type=std_logic lab=sf2}
C {devices/lab_pin.sym} 1000 -500 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -1050 0 1 {name=l43 sig_type=std_logic lab=n1p}
C {devices/lab_pin.sym} -40 -1100 0 0 {name=l44 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 -1150 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 -1050 0 0 {name=l46 sig_type=std_logic lab=n1n}
C {devices/lab_pin.sym} 440 -1100 0 1 {name=l47 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 380 -1150 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1650 -920 0 0 {name=l49 sig_type=std_logic lab=n1p}
C {devices/lab_wire.sym} 1760 -920 0 0 {name=l50 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 1700 -960 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1870 -920 0 1 {name=l52 sig_type=std_logic lab=n1n}
C {devices/lab_pin.sym} 1820 -960 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1650 -720 0 0 {name=l54 sig_type=std_logic lab=n1p}
C {devices/lab_wire.sym} 1760 -720 0 0 {name=l55 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 1870 -720 0 1 {name=l56 sig_type=std_logic lab=n1n}
C {devices/lab_pin.sym} 1760 -590 0 1 {name=l57 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 1700 -540 0 0 {name=l58 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1760 -490 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 -1050 0 1 {name=l60 sig_type=std_logic lab=n1p}
C {devices/lab_pin.sym} 1560 -1100 0 0 {name=l61 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 1620 -1150 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1900 -1050 0 0 {name=l63 sig_type=std_logic lab=n1n}
C {devices/lab_pin.sym} 1960 -1100 0 1 {name=l64 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 1900 -1150 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2220 -1050 0 1 {name=l66 sig_type=std_logic lab=vrd}
C {devices/lab_pin.sym} 2160 -1100 0 0 {name=l67 sig_type=std_logic lab=vrd}
C {devices/lab_pin.sym} 2220 -1150 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2220 -990 0 1 {name=l69 sig_type=std_logic lab=vrd}
C {devices/lab_pin.sym} 2220 -890 0 1 {name=l70 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 2260 -940 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 -830 0 1 {name=l72 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 2160 -780 0 0 {name=l73 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 2220 -730 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2520 -890 0 1 {name=l75 sig_type=std_logic lab=vda}
C {devices/lab_pin.sym} 2460 -940 0 0 {name=l76 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 2520 -990 0 1 {name=l77 sig_type=std_logic lab=sva}
C {devices/lab_pin.sym} 2640 -940 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2880 -890 0 0 {name=l79 sig_type=std_logic lab=vsv}
C {devices/lab_pin.sym} 2940 -940 0 1 {name=l80 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 2880 -990 0 0 {name=l81 sig_type=std_logic lab=sva}
C {devices/lab_pin.sym} 2760 -940 0 0 {name=l82 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2700 -1050 0 1 {name=l83 sig_type=std_logic lab=sva}
C {devices/lab_pin.sym} 2640 -1100 0 0 {name=l84 sig_type=std_logic lab=vrd}
C {devices/lab_pin.sym} 2700 -1150 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2520 -830 0 1 {name=l86 sig_type=std_logic lab=vda}
C {devices/lab_pin.sym} 2460 -780 0 0 {name=l87 sig_type=std_logic lab=vda}
C {devices/lab_pin.sym} 2520 -730 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2880 -830 0 0 {name=l89 sig_type=std_logic lab=vsv}
C {devices/lab_pin.sym} 2940 -780 0 1 {name=l90 sig_type=std_logic lab=vda}
C {devices/lab_pin.sym} 2880 -730 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3060 -830 0 1 {name=l92 sig_type=std_logic lab=vsv}
C {devices/lab_pin.sym} 3060 -730 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2520 -550 0 1 {name=l94 sig_type=std_logic lab=n1p}
C {devices/lab_pin.sym} 2460 -600 0 0 {name=l95 sig_type=std_logic lab=vsv}
C {devices/lab_pin.sym} 2520 -650 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2880 -550 0 0 {name=l97 sig_type=std_logic lab=n1n}
C {devices/lab_pin.sym} 2940 -600 0 1 {name=l98 sig_type=std_logic lab=vsv}
C {devices/lab_pin.sym} 2880 -650 0 0 {name=l99 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3880 -1050 0 1 {name=l100 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 3820 -1100 0 0 {name=l101 sig_type=std_logic lab=n1p}
C {devices/lab_pin.sym} 3880 -1150 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4680 -1050 0 0 {name=l103 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 4740 -1100 0 1 {name=l104 sig_type=std_logic lab=n1n}
C {devices/lab_pin.sym} 4680 -1150 0 0 {name=l105 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3880 -970 0 1 {name=l106 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 3820 -920 0 0 {name=l107 sig_type=std_logic lab=vsk}
C {devices/lab_pin.sym} 3880 -870 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4680 -970 0 0 {name=l109 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 4740 -920 0 1 {name=l110 sig_type=std_logic lab=vsk}
C {devices/lab_pin.sym} 4680 -870 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4140 -1050 0 1 {name=l112 sig_type=std_logic lab=vsk}
C {devices/lab_pin.sym} 4080 -1100 0 0 {name=l113 sig_type=std_logic lab=n1p}
C {devices/lab_pin.sym} 4140 -1150 0 1 {name=l114 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4420 -1050 0 0 {name=l115 sig_type=std_logic lab=vsk}
C {devices/lab_pin.sym} 4480 -1100 0 1 {name=l116 sig_type=std_logic lab=n1n}
C {devices/lab_pin.sym} 4420 -1150 0 0 {name=l117 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4280 -970 0 1 {name=l118 sig_type=std_logic lab=vsk}
C {devices/lab_pin.sym} 4220 -920 0 0 {name=l119 sig_type=std_logic lab=vsk}
C {devices/lab_pin.sym} 4280 -870 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3710 -700 0 0 {name=l121 sig_type=std_logic lab=n1p}
C {devices/lab_pin.sym} 3760 -740 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4850 -700 0 1 {name=l123 sig_type=std_logic lab=n1n}
C {devices/lab_pin.sym} 4800 -740 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 3820 -700 0 0 {name=l125 sig_type=std_logic lab=z1}
C {devices/lab_pin.sym} 3930 -700 0 1 {name=l126 sig_type=std_logic lab=OUTP}
C {devices/lab_wire.sym} 4740 -700 0 0 {name=l127 sig_type=std_logic lab=z2}
C {devices/lab_pin.sym} 4630 -700 0 0 {name=l128 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 140 10 0 0 {name=l129 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 140 110 0 0 {name=l130 sig_type=std_logic lab=CMS}
C {devices/lab_pin.sym} 100 60 0 0 {name=l131 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -100 110 0 0 {name=l132 sig_type=std_logic lab=CMS}
C {devices/lab_pin.sym} -100 10 0 0 {name=l133 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 380 10 0 0 {name=l134 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 380 110 0 0 {name=l135 sig_type=std_logic lab=CMS}
C {devices/lab_pin.sym} 340 60 0 0 {name=l136 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 110 0 0 {name=l137 sig_type=std_logic lab=CMS}
C {devices/lab_pin.sym} 620 10 0 0 {name=l138 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 920 150 0 1 {name=l139 sig_type=std_logic lab=cma}
C {devices/lab_pin.sym} 860 200 0 0 {name=l140 sig_type=std_logic lab=CMX}
C {devices/lab_pin.sym} 920 250 0 1 {name=l141 sig_type=std_logic lab=sca}
C {devices/lab_pin.sym} 1040 200 0 1 {name=l142 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 150 0 0 {name=l143 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1340 200 0 1 {name=l144 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1280 250 0 0 {name=l145 sig_type=std_logic lab=scb}
C {devices/lab_pin.sym} 1160 200 0 0 {name=l146 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 310 0 1 {name=l147 sig_type=std_logic lab=sca}
C {devices/lab_pin.sym} 860 360 0 0 {name=l148 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 920 410 0 1 {name=l149 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 310 0 0 {name=l150 sig_type=std_logic lab=scb}
C {devices/lab_pin.sym} 1340 360 0 1 {name=l151 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1280 410 0 0 {name=l152 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1050 480 0 0 {name=l153 sig_type=std_logic lab=sca}
C {devices/lab_pin.sym} 1150 480 0 1 {name=l154 sig_type=std_logic lab=scb}
C {devices/lab_pin.sym} 1100 440 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 90 0 1 {name=l156 sig_type=std_logic lab=cma}
C {devices/lab_pin.sym} 860 40 0 0 {name=l157 sig_type=std_logic lab=cma}
C {devices/lab_pin.sym} 920 -10 0 1 {name=l158 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 90 0 0 {name=l159 sig_type=std_logic lab=vsk}
C {devices/lab_pin.sym} 1340 40 0 1 {name=l160 sig_type=std_logic lab=cma}
C {devices/lab_pin.sym} 1280 -10 0 0 {name=l161 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 150 0 1 {name=l162 sig_type=std_logic lab=vsk}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l163 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1580 250 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 150 0 1 {name=l165 sig_type=std_logic lab=cia}
C {devices/lab_pin.sym} 1860 200 0 0 {name=l166 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1920 250 0 1 {name=l167 sig_type=std_logic lab=sia}
C {devices/lab_pin.sym} 2040 200 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2280 150 0 0 {name=l169 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 2340 200 0 1 {name=l170 sig_type=std_logic lab=CMX}
C {devices/lab_pin.sym} 2280 250 0 0 {name=l171 sig_type=std_logic lab=sia}
C {devices/lab_pin.sym} 2160 200 0 0 {name=l172 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2100 310 0 1 {name=l173 sig_type=std_logic lab=sia}
C {devices/lab_pin.sym} 2040 360 0 0 {name=l174 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 2100 410 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 90 0 1 {name=l176 sig_type=std_logic lab=cia}
C {devices/lab_pin.sym} 1860 40 0 0 {name=l177 sig_type=std_logic lab=cia}
C {devices/lab_pin.sym} 1920 -10 0 1 {name=l178 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2280 90 0 0 {name=l179 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 2340 40 0 1 {name=l180 sig_type=std_logic lab=cia}
C {devices/lab_pin.sym} 2280 -10 0 0 {name=l181 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2480 -10 0 1 {name=l182 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2480 90 0 1 {name=l183 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 2700 90 0 1 {name=l184 sig_type=std_logic lab=cil}
C {devices/lab_pin.sym} 2640 40 0 0 {name=l185 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2700 -10 0 1 {name=l186 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2700 250 0 1 {name=l187 sig_type=std_logic lab=vsk}
C {devices/lab_pin.sym} 2640 200 0 0 {name=l188 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 2700 150 0 1 {name=l189 sig_type=std_logic lab=cil}
C {devices/lab_pin.sym} 2820 200 0 1 {name=l190 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3380 150 0 1 {name=l191 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 3320 200 0 0 {name=l192 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 3380 250 0 1 {name=l193 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3380 90 0 1 {name=l194 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 3320 40 0 0 {name=l195 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 3380 -10 0 1 {name=l196 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3040 150 0 0 {name=l197 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 3100 200 0 1 {name=l198 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 3040 250 0 0 {name=l199 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3620 90 0 1 {name=l200 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 3560 40 0 0 {name=l201 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 3620 -10 0 1 {name=l202 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3620 150 0 1 {name=l203 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 3560 200 0 0 {name=l204 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 3620 250 0 1 {name=l205 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4020 90 0 1 {name=l206 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 3960 40 0 0 {name=l207 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 4020 -10 0 1 {name=l208 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4020 150 0 1 {name=l209 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 3960 200 0 0 {name=l210 sig_type=std_logic lab=vsk}
C {devices/lab_pin.sym} 4020 250 0 1 {name=l211 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4280 70 0 1 {name=l212 sig_type=std_logic lab=n1p}
C {devices/lab_pin.sym} 4220 120 0 0 {name=l213 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 4280 170 0 1 {name=l214 sig_type=std_logic lab=sf2}
C {devices/lab_pin.sym} 4400 120 0 1 {name=l215 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4680 70 0 1 {name=l216 sig_type=std_logic lab=n1n}
C {devices/lab_pin.sym} 4620 120 0 0 {name=l217 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 4680 170 0 1 {name=l218 sig_type=std_logic lab=sf1}
C {devices/lab_pin.sym} 4800 120 0 1 {name=l219 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3240 -780 0 0 {name=XM_VK
W=1
L=4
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
C {devices/lab_pin.sym} 3260 -830 0 1 {name=l220 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3200 -780 0 0 {name=l221 sig_type=std_logic lab=vrd}
C {devices/lab_pin.sym} 3260 -730 0 1 {name=l222 sig_type=std_logic lab=vsv}
C {devices/lab_pin.sym} 3300 -780 0 1 {name=l223 sig_type=std_logic lab=VSS}

.subckt fdda VDD VSS INP INN FBP FBN OUTP OUTN VCM CMS CMX IBIAS
XM_IN1 n1p INP si1 VSS sky130_fd_pr__nfet_g5v0d10v5 L=5 W=100 nf=10 m=1
XM_IN2 n1n INN si2 VSS sky130_fd_pr__nfet_g5v0d10v5 L=5 W=100 nf=10 m=1
XM_FB1 n1n FBP sf1 VSS sky130_fd_pr__nfet_g5v0d10v5 L=5 W=100 nf=10 m=1
XM_FB2 n1p FBN sf2 VSS sky130_fd_pr__nfet_g5v0d10v5 L=5 W=100 nf=10 m=1
XM_TAIL1 si1 IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=12 W=160 nf=8 m=1
XM_TAIL2 si2 IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=12 W=160 nf=8 m=1
XM_CS3 sf1 vcn cf1 VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=40 nf=4 m=1
XM_TAIL3 cf1 IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=12 W=160 nf=8 m=1
XM_CS4 sf2 vcn cf2 VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=40 nf=4 m=1
XM_TAIL4 cf2 IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=12 W=160 nf=8 m=1
XR_DI si1 si2 VSS sky130_fd_pr__res_xhigh_po_1p41 L=28 mult=1 m=1
XR_DF sf1 sf2 VSS sky130_fd_pr__res_xhigh_po_1p41 L=28 mult=1 m=1
XM_LD1 n1p vbp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=12 W=144 nf=8 m=1
XM_LD2 n1n vbp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=12 W=144 nf=8 m=1
XM_TR1 n1p cmc st1 VDD sky130_fd_pr__pfet_g5v0d10v5 L=2 W=4 nf=1 m=1
XM_TR2 n1n cmc st2 VDD sky130_fd_pr__pfet_g5v0d10v5 L=2 W=4 nf=1 m=1
XR_TR1 VDD st1 VDD sky130_fd_pr__res_high_po_0p69 L=60 mult=1 m=1
XR_TR2 VDD st2 VDD sky130_fd_pr__res_high_po_0p69 L=60 mult=1 m=1
XM_OUT1 OUTP n1p VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=40 nf=4 m=1
XM_SK1 OUTP vsb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=80 nf=4 m=1
XM_OUT2 OUTN n1n VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=40 nf=4 m=1
XM_SK2 OUTN vsb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=80 nf=4 m=1
XR_Z1 n1p z1 VSS sky130_fd_pr__res_high_po_1p41 L=4 mult=1 m=1
XR_Z2 n1n z2 VSS sky130_fd_pr__res_high_po_1p41 L=4 mult=1 m=1
XC_C1 z1 OUTP sky130_fd_pr__cap_mim_m3_1 W=14 L=14 m=1
XC_C2 z2 OUTN sky130_fd_pr__cap_mim_m3_1 W=14 L=14 m=1
XR_S1 OUTP CMS VSS sky130_fd_pr__res_xhigh_po_0p69 L=100 mult=1 m=1
XC_S1 CMS OUTP sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=1
XR_S2 OUTN CMS VSS sky130_fd_pr__res_xhigh_po_0p69 L=100 mult=1 m=1
XC_S2 CMS OUTN sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=1
XM_CA cmc CMX sca VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=10 nf=1 m=1
XM_CB cmd VCM scb VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=10 nf=1 m=1
XM_CT1 sca IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=12 W=37 nf=1 m=1
XM_CT2 scb IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=12 W=37 nf=1 m=1
XR_CA sca scb VSS sky130_fd_pr__res_high_po_0p69 L=100 mult=1 m=1
XM_CD cmc cmd VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=2 W=4 nf=1 m=1
XM_CE cmd cmd VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=2 W=4 nf=1 m=1
XC_CM VDD cmz sky130_fd_pr__cap_mim_m3_1 W=32 L=32 m=1
XR_CM cmc cmz VSS sky130_fd_pr__res_high_po_0p69 L=200 mult=1 m=1
XM_BN IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=12 W=53 nf=1 m=1
XM_BM vbp IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=12 W=53 nf=1 m=1
XM_BP vbp vbp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=12 W=27 nf=1 m=1
XM_SP su cmd VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=2 W=4 nf=1 m=1
XM_SD su IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=12 W=58 nf=1 m=1
XM_SW1 n1p su sf2 VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2 nf=1 m=1
XM_SW2 n1n su sf1 VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2 nf=1 m=1
* sinks on their own bias diode
XM_SQ vsb vbp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=12 W=27 nf=1 m=1
XM_SB vsb vsb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=8.8 nf=1 m=1
* cascode bias of the feedback tails
XM_CP vcn vbp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=12 W=6.75 nf=1 m=1
XM_CN vcn vcn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=12 W=2 nf=1 m=1
.ends

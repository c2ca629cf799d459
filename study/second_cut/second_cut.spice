.subckt fdda VDD VSS INP INN FBP FBN OUTP OUTN VCM CMS CMX IBIAS
* first stage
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
XM_LD1 n1p vbp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=12 W=157 nf=8 m=1
XM_LD2 n1n vbp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=12 W=157 nf=8 m=1
* node-1 hold
XR_H1 n1p m VSS sky130_fd_pr__res_xhigh_po_0p69 L=200 mult=1 m=1
XR_H2 n1n m VSS sky130_fd_pr__res_xhigh_po_0p69 L=200 mult=1 m=1
XC_H1 n1p m sky130_fd_pr__cap_mim_m3_1 W=4 L=4 m=1
XC_H2 n1n m sky130_fd_pr__cap_mim_m3_1 W=4 L=4 m=1
XM_HB m IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=12 W=14.6 nf=1 m=1
XM_TR1 n1p m VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=20 W=4 nf=1 m=1
XM_TR2 n1n m VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=20 W=4 nf=1 m=1
* node-1 reference and load servo
XM_RF vrd vrd VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1.3 nf=1 m=1
XR_RR vrd vref VSS sky130_fd_pr__res_xhigh_po_0p69 L=77 mult=1 m=1
XM_RB vref IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=12 W=19 nf=1 m=1
XM_VA vda m sva VDD sky130_fd_pr__pfet_g5v0d10v5 L=20 W=1 nf=1 m=1
XM_VB vsv vref sva VDD sky130_fd_pr__pfet_g5v0d10v5 L=20 W=1 nf=1 m=1
XM_VT sva vrd VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1
XM_VC vda vda VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=2 nf=1 m=1
XM_VD vsv vda VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=2 nf=1 m=1
XC_V vsv VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=1
XM_VK VDD vrd vsv VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=1 nf=1 m=1
XM_TT1 n1p vsv VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=20 W=1 nf=1 m=1
XM_TT2 n1n vsv VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=20 W=1 nf=1 m=1
* output stage
XM_OUT1 OUTP n1p VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=40 nf=4 m=1
XM_OUT2 OUTN n1n VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=40 nf=4 m=1
XM_SK1 OUTP vsk VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=80 nf=4 m=1
XM_SK2 OUTN vsk VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=80 nf=4 m=1
XM_RP1 vsk n1p VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 m=1
XM_RP2 vsk n1n VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 m=1
XM_SKD vsk vsk VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=20 nf=1 m=1
XR_Z1 n1p z1 VSS sky130_fd_pr__res_high_po_1p41 L=4 mult=1 m=1
XR_Z2 n1n z2 VSS sky130_fd_pr__res_high_po_1p41 L=4 mult=1 m=1
XC_C1 z1 OUTP sky130_fd_pr__cap_mim_m3_1 W=16 L=16 m=1
XC_C2 z2 OUTN sky130_fd_pr__cap_mim_m3_1 W=16 L=16 m=1
* common-mode sense
XR_S1 OUTP CMS VSS sky130_fd_pr__res_xhigh_po_0p69 L=100 mult=1 m=1
XC_S1 CMS OUTP sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=1
XR_S2 OUTN CMS VSS sky130_fd_pr__res_xhigh_po_0p69 L=100 mult=1 m=1
XC_S2 CMS OUTN sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=1
* error amplifier, proportional path
XM_CA cma CMX sca VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=10 nf=1 m=1
XM_CB VDD VCM scb VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=10 nf=1 m=1
XM_CT1 sca IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=12 W=53 nf=1 m=1
XM_CT2 scb IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=12 W=53 nf=1 m=1
XR_CA sca scb VSS sky130_fd_pr__res_high_po_0p69 L=2 mult=1 m=1
XM_CE cma cma VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=4 nf=1 m=1
XM_CD vsk cma VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=4 nf=1 m=1
XM_CK vsk IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=12 W=90 nf=2 m=1
* error amplifier, integrator
XM_IA cia VCM sia VSS sky130_fd_pr__nfet_g5v0d10v5 L=8 W=2 nf=1 m=1
XM_IB vint CMX sia VSS sky130_fd_pr__nfet_g5v0d10v5 L=8 W=2 nf=1 m=1
XM_IT sia IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=12 W=21 nf=1 m=1
XM_IC cia cia VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1 m=1
XM_ID vint cia VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1 m=1
XC_I VDD vint sky130_fd_pr__cap_mim_m3_1 W=18 L=18 m=1
XM_CL cil vbp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=12 W=21.6 nf=1 m=1
XM_CI vsk vint cil VDD sky130_fd_pr__pfet_g5v0d10v5 L=10 W=10 nf=1 m=1
* bias
XM_BM vbp IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=12 W=53 nf=1 m=1
XM_BP vbp vbp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=12 W=27 nf=1 m=1
XM_BN IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=12 W=53 nf=1 m=1
XM_CP vcn vbp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=12 W=6.75 nf=1 m=1
XM_CN vcn vcn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=12 W=2.8 nf=1 m=1
* start-up
XM_SP su vbp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=12 W=1.4 nf=1 m=1
XM_SN su vsk VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=8 nf=1 m=1
XM_SW1 n1p su sf2 VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2 nf=1 m=1
XM_SW2 n1n su sf1 VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2 nf=1 m=1
.ends

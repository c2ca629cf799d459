.subckt fdda VDD VSS INP INN OUTP OUTN IBIAS
*.PININFO VDD:B VSS:B INP:I INN:I IBIAS:I OUTP:O OUTN:O
XM_IN1 OUTN INP tail VSS sky130_fd_pr__nfet_g5v0d10v5 L=5 W=100 nf=10 m=1
XM_IN2 OUTP INN tail sky130_fd_pr__nfet_g5v0d10v5 L=5 W=100 nf=10 m=1
XM_TAIL tail IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=12 W=160 nf=8 m=1
XM_LD1 OUTN vbp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=12 W=152 nf=8 m=1
XM_LD2 OUTP vbp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=12 W=152 nf=8 m=1
XR_B vbp VSS VSS sky130_fd_pr__res_xhigh_po_0p69 L=150 mult=1 m=1
XC_L OUTP OUTN sky130_fd_pr__cap_mim_m3_1
+ W=10 L=10 m=1
.ends
.end

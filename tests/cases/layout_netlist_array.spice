.subckt fdda VDD VSS INP INN OUTP OUTN IBIAS
*.PININFO VDD:B VSS:B INP:I INN:I IBIAS:I OUTP:O OUTN:O
XM_IN1 OUTN INP si1 VSS sky130_fd_pr__nfet_g5v0d10v5 L=5 W=100 nf=10 m=1
XM_IN2 OUTP INN si2 VSS sky130_fd_pr__nfet_g5v0d10v5 L=5 W=100 nf=10 m=1
XM_TAIL1 si1 IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=12 W=160 nf=8 m=1
XM_TAIL2 si2 IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=12 W=160 nf=8 m=1
XR_DI si1 si2 VSS sky130_fd_pr__res_high_po_1p41 L=178.5 mult=1 m=1
XR_DF OUTP OUTN VSS sky130_fd_pr__res_high_po_1p41 L=178.50 mult=1 m=1
XR_SH VDD IBIAS VSS sky130_fd_pr__res_high_po_1p41 L=150 mult=1 m=1
.ends
.end

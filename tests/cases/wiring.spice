* fdda, extracted by Magic
.subckt fdda VDD VSS INP OUTP
X0 OUTP__t1 INP__t0 VSS__t3 VSS__t4 sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 w=10 l=1
X1 OUTP__t2 OUTP__t2 VDD__t5 VDD__t6 sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 w=10 l=1
X2 OUTP VSS__t7 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Rw0 VSS VSS__t3 2.5
Rw1 VSS__t3 VSS__t4 1.2e6
Rw2 VSS__t4 VSS__t7 40
Rw3 VDD VDD__t5 0.8
Rw4 VDD__t5 VDD__t6 950
Rw5 OUTP OUTP__t1 3.1
Rw6 OUTP OUTP__t2 4.7
Rw7 INP INP__t0 12
Cw0 OUTP VSS__t4 1.5e-15
Cw1 VSS VSS__t7 2e-16
Cw2 INP OUTP 3e-16
.ends fdda

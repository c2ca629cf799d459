v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {fdda.sym} 0 0 0 0 {name=xdut}
C {sky130_fd_pr/corner.sym} 300 -200 0 0 {name=CORNER only_toplevel=true corner=tt}
C {vsource.sym} -300 0 0 0 {name=VDD value="DC \{vdd\}" savecurrent=false}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 0 0 0 {name=XM_IN1
L=5
W=100
nf=10
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {code_shown.sym} 500 0 0 0 {name=s1 only_toplevel=false value="
.tran 0.1n 100n
"}

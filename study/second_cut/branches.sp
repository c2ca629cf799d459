* supply current by branch at zero input
VVDD VDD GND {vdd}
IIBIAS VDD IBIAS 10u
VVCM VCM GND {vcm}
VINP INP GND {vcm}
VINN INN GND {vcm}
CLOADP OUTP GND 2p
CLOADN OUTN GND 2p
xdut VDD GND INP INN OUTP OUTN OUTP OUTN VCM CMS CMS IBIAS fdda
.param vcm=2.0
.nodeset v(outp)={vcm} v(outn)={vcm} v(xdut.n1p)={vdd-1.1} v(xdut.n1n)={vdd-1.1}

.control
op

* Every branch ends in an NMOS whose source is at VSS, so the branches below
* add up to the supply current, IBIAS included.
let idd_ua = -1e6 * i(vvdd)
let input_tails_ua = 1e6 * (@m.xdut.xm_tail1.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xm_tail2.msky130_fd_pr__nfet_g5v0d10v5[id])
let feedback_tails_ua = 1e6 * (@m.xdut.xm_tail3.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xm_tail4.msky130_fd_pr__nfet_g5v0d10v5[id])
let hold_ua = 1e6 * @m.xdut.xm_hb.msky130_fd_pr__nfet_g5v0d10v5[id]
let sinks_ua = 1e6 * (@m.xdut.xm_sk1.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xm_sk2.msky130_fd_pr__nfet_g5v0d10v5[id])
let sink_diode_ua = 1e6 * (@m.xdut.xm_skd.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xm_ck.msky130_fd_pr__nfet_g5v0d10v5[id])
let proportional_ua = 1e6 * (@m.xdut.xm_ct1.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xm_ct2.msky130_fd_pr__nfet_g5v0d10v5[id])
let integrator_ua = 1e6 * @m.xdut.xm_it.msky130_fd_pr__nfet_g5v0d10v5[id]
let servo_ua = 1e6 * (@m.xdut.xm_rb.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xm_vc.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xm_vd.msky130_fd_pr__nfet_g5v0d10v5[id])
let bias_ua = 1e6 * (@m.xdut.xm_bn.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xm_bm.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xm_cn.msky130_fd_pr__nfet_g5v0d10v5[id])
let startup_ua = 1e6 * @m.xdut.xm_sn.msky130_fd_pr__nfet_g5v0d10v5[id]
let sum_ua = input_tails_ua + feedback_tails_ua + hold_ua + sinks_ua + sink_diode_ua + proportional_ua + integrator_ua + servo_ua + bias_ua + startup_ua
let slices_ua = 1e6 * (@m.xdut.xm_tr1.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xm_tr2.msky130_fd_pr__pfet_g5v0d10v5[id])
let trims_ua = 1e6 * (@m.xdut.xm_tt1.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xm_tt2.msky130_fd_pr__pfet_g5v0d10v5[id])
let replicas_ua = 1e6 * (@m.xdut.xm_rp1.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xm_rp2.msky130_fd_pr__pfet_g5v0d10v5[id])
let integrator_out_ua = 1e6 * @m.xdut.xm_ci.msky130_fd_pr__pfet_g5v0d10v5[id]
echo "idd_ua = $&idd_ua"
echo "input_tails_ua = $&input_tails_ua"
echo "feedback_tails_ua = $&feedback_tails_ua"
echo "hold_ua = $&hold_ua"
echo "sinks_ua = $&sinks_ua"
echo "sink_diode_ua = $&sink_diode_ua"
echo "proportional_ua = $&proportional_ua"
echo "integrator_ua = $&integrator_ua"
echo "servo_ua = $&servo_ua"
echo "bias_ua = $&bias_ua"
echo "startup_ua = $&startup_ua"
echo "sum_ua = $&sum_ua"
echo "slices_ua = $&slices_ua"
echo "trims_ua = $&trims_ua"
echo "replicas_ua = $&replicas_ua"
echo "integrator_out_ua = $&integrator_out_ua"
.endc
.end

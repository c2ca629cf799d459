* operating point of the node-1 hold, the output-current servo and the CMFB integrator at zero input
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

* NODE 1 AND ITS HOLD
let n1_v = (v(xdut.n1p) + v(xdut.n1n))/2
let shift_v = n1_v - v(xdut.m)
let n1_from_vrd_mv = 1e3 * (n1_v - v(xdut.vrd))
let output_ua = 1e6 * abs(@m.xdut.xm_out1.msky130_fd_pr__pfet_g5v0d10v5[id])
let slices_ua = 1e6 * (abs(@m.xdut.xm_tr1.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xm_tr2.msky130_fd_pr__pfet_g5v0d10v5[id]))
let trims_ua = 1e6 * (abs(@m.xdut.xm_tt1.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xm_tt2.msky130_fd_pr__pfet_g5v0d10v5[id]))
let hold_ua = 1e6 * @m.xdut.xm_hb.msky130_fd_pr__nfet_g5v0d10v5[id]

* SHIFT AND REFERENCE
* XM_SHD carries the current whose drop in XR_SH is the slice's gate voltage
* less the reference device's, and XM_RF carries that current and XM_RK's.
let generator_ua = 1e6 * @m.xdut.xm_shd.msky130_fd_pr__nfet_g5v0d10v5[id]
let reference_ua = 1e6 * abs(@m.xdut.xm_rf.msky130_fd_pr__pfet_g5v0d10v5[id])

* SERVO RANGE
* The trims cut off where vsv rises within a threshold of VDD, and XM_VK
* holds vsv a threshold below vrd, so those are the two ends of vsv.
let vsv_v = v(xdut.vsv)
let vsv_top_v = v(vdd) - abs(@m.xdut.xm_tt1.msky130_fd_pr__pfet_g5v0d10v5[vth])
let vsv_bottom_v = v(xdut.vrd) - @m.xdut.xm_vk.msky130_fd_pr__nfet_g5v0d10v5[vth]
let vsv_to_top_mv = 1e3 * (vsv_top_v - vsv_v)
let vsv_to_bottom_mv = 1e3 * (vsv_v - vsv_bottom_v)

* INTEGRATOR RANGE
* XM_CI cuts off where vint rises within a threshold of cil. At the other
* end its current reaches what XM_CL, a copy of XM_BP, lets through.
let vint_v = v(xdut.vint)
let vint_to_top_mv = 1e3 * (v(xdut.cil) - abs(@m.xdut.xm_ci.msky130_fd_pr__pfet_g5v0d10v5[vth]) - vint_v)
let integrator_ua = 1e6 * abs(@m.xdut.xm_ci.msky130_fd_pr__pfet_g5v0d10v5[id])
let integrator_limit_ua = 1e6 * abs(@m.xdut.xm_bp.msky130_fd_pr__pfet_g5v0d10v5[id]) * 21.6/27
let integrator_share = integrator_ua / integrator_limit_ua
let cm_err_mv = 1e3 * ((v(outp) + v(outn))/2 - v(vcm))
let idd_ua = -1e6 * i(vvdd)

echo "n1_v = $&n1_v"
echo "shift_v = $&shift_v"
echo "n1_from_vrd_mv = $&n1_from_vrd_mv"
echo "output_ua = $&output_ua"
echo "slices_ua = $&slices_ua"
echo "trims_ua = $&trims_ua"
echo "hold_ua = $&hold_ua"
echo "generator_ua = $&generator_ua"
echo "reference_ua = $&reference_ua"
echo "vsv_v = $&vsv_v"
echo "vsv_to_top_mv = $&vsv_to_top_mv"
echo "vsv_to_bottom_mv = $&vsv_to_bottom_mv"
echo "vint_v = $&vint_v"
echo "vint_to_top_mv = $&vint_to_top_mv"
echo "integrator_share = $&integrator_share"
echo "cm_err_mv = $&cm_err_mv"
echo "idd_ua = $&idd_ua"
.endc
.end

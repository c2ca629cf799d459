* bench whose figures read a block net that the candidate lacks
VVDD VDD 0 3.3
xdut VDD 0 OUTP fdda
.param n1p_start=2.2
.nodeset v(outp)=0.7 v(xdut.n1p)={n1p_start} v(xdut.m)=1.1

* This block stands in for a candidate without n1p.
.subckt fdda VDD VSS OUTP
R1 VDD m 1k
R2 m VSS 1k
R3 m OUTP 1k
R4 OUTP VSS 1k
.ends

.control
op
let n1p_zero = v(xdut.n1p)
alterparam n1p_start = $&n1p_zero
let direct_v = v(xdut.n1p)
let held = v(xdut.n1p) - v(xdut.m)
let through_let = 2 * held
let through_if = 0
if n1p_zero gt 1
  let through_if = 1
end
let kept_v = v(outp)
echo "direct_v = $&direct_v"
echo "through_let = $&through_let"
echo "kept_v = $&kept_v"
print through_if kept_v

dc vvdd 3 3.3 0.1
meas dc n1p_mid find v(xdut.n1p) at=3.1
meas dc outp_mid find v(outp) at=3.1
.endc
.end

* supply current at zero input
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
let idd_ua = -1e6 * i(vvdd)
let cm_err_mv = 1e3 * ((v(outp) + v(outn)) / 2 - v(vcm))
echo "idd_ua = $&idd_ua"
echo "cm_err_mv = $&cm_err_mv"
.endc
.end

* offset per volt of threshold shift in the node-1 devices
VVDD VDD GND {vdd}
IIBIAS VDD IBIAS 10u
VVCM VCM GND {vcm}
VINP INP GND {vcm}
VINN INN GND {vcm}
CLOADP OUTP GND 2p
CLOADN OUTN GND 2p
xdut VDD GND INP INN OUTP OUTN OUTP OUTN VCM CMS CMS IBIAS fdda
IINJECT GND xdut.n1p DC 0
.param vcm=2.0
.nodeset v(outp)={vcm} v(outn)={vcm} v(xdut.n1p)={vdd-1.1} v(xdut.n1n)={vdd-1.1}

.control
* Each device's threshold moves by plus and minus 1 mV, and the change of the
* differential output over 2 mV is its offset per volt. In unity gain that
* output change is the input-referred offset.
foreach device xm_tr1 xm_tt1
  foreach shift 0.001 -0.001
    alter @m.xdut.{$device}.msky130_fd_pr__pfet_g5v0d10v5[delvto] = $shift
    op
    let output = v(outp) - v(outn)
    if $shift gt 0
      set high = "$&output"
    else
      set low = "$&output"
    end
  end
  alter @m.xdut.{$device}.msky130_fd_pr__pfet_g5v0d10v5[delvto] = 0
  let per_volt = ($high - $low) / 0.002
  echo "{$device}_per_volt = $&per_volt"
end

* A current of plus and minus 1 nA into n1p gives the offset per ampere at
* node 1, which turns the sense resistors' mismatch into offset.
foreach current 1e-9 -1e-9
  alter iinject dc = $current
  op
  let output = v(outp) - v(outn)
  if $current gt 0
    set high = "$&output"
  else
    set low = "$&output"
  end
end
alter iinject dc = 0
let ohms = ($high - $low) / 2e-9
echo "node1_ohms = $&ohms"
.endc
.end

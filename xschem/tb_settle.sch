v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SETTLING BENCH} 0 -520 0 0 0.6 0.6 {}
T {unity gain, 2 pF per side, 2 Vpp differential steps in both directions, each from a full-scale operating point} 0 -470 0 0 0.3 0.3 {}
T {INPUTS} 0 -140 0 0 0.4 0.4 {}
T {SUPPLY, BIAS AND COMMON MODE} 0 -400 0 0 0.4 0.4 {}
T {LOADS} 1440 -180 0 0 0.4 0.4 {}
N 40 -300 40 -280 {}
N 40 -220 40 -200 {}
N 200 -300 200 -280 {}
N 200 -220 200 -200 {}
N 360 -300 360 -280 {}
N 360 -220 360 -200 {}
N 40 -50 40 -30 {}
N 40 30 40 50 {}
N 40 110 40 130 {}
N 40 190 40 210 {}
N 1160 -220 1160 -200 {}
N 1160 200 1160 220 {}
N 1000 -120 1020 -120 {}
N 1000 -80 1020 -80 {}
N 1000 -40 1020 -40 {}
N 1000 0 1020 0 {}
N 1300 -80 1320 -80 {}
N 1300 -40 1320 -40 {}
N 1000 40 1020 40 {}
N 1300 80 1320 80 {}
N 1000 80 1020 80 {}
N 1000 120 1020 120 {}
N 1480 -110 1480 -90 {}
N 1480 -30 1480 -10 {}
N 1620 -110 1620 -90 {}
N 1620 -30 1620 -10 {}
C {devices/vsource.sym} 40 -250 0 0 {name=VVDD value=\{vdd\}}
C {devices/lab_pin.sym} 40 -300 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/gnd.sym} 40 -200 0 0 {name=l2 lab=GND}
C {devices/isource.sym} 200 -250 0 0 {name=IIBIAS value=10u}
C {devices/lab_pin.sym} 200 -300 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 200 -200 0 1 {name=l4 sig_type=std_logic lab=IBIAS}
C {devices/vsource.sym} 360 -250 0 0 {name=VVCM value=\{vcm\}}
C {devices/lab_pin.sym} 360 -300 0 1 {name=l5 sig_type=std_logic lab=VCM}
C {devices/gnd.sym} 360 -200 0 0 {name=l6 lab=GND}
C {devices/vsource.sym} 40 0 0 0 {name=VINP value="PWL(0 \{vcm+start/2\} \{t_step\} \{vcm+start/2\} \{t_step+edge\} \{vcm+final/2\})"}
C {devices/lab_pin.sym} 40 -50 0 1 {name=l7 sig_type=std_logic lab=INP}
C {devices/gnd.sym} 40 50 0 0 {name=l8 lab=GND}
C {devices/vsource.sym} 40 160 0 0 {name=VINN value="PWL(0 \{vcm-start/2\} \{t_step\} \{vcm-start/2\} \{t_step+edge\} \{vcm-final/2\})"}
C {devices/lab_pin.sym} 40 110 0 1 {name=l9 sig_type=std_logic lab=INN}
C {devices/gnd.sym} 40 210 0 0 {name=l10 lab=GND}
C {fdda.sym} 1160 0 0 0 {name=xdut}
C {devices/lab_pin.sym} 1160 -220 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/gnd.sym} 1160 220 0 0 {name=l12 lab=GND}
C {devices/lab_pin.sym} 1000 -120 0 0 {name=l13 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 1000 -80 0 0 {name=l14 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1000 -40 0 0 {name=l15 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l16 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1320 -80 0 1 {name=l17 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1320 -40 0 1 {name=l18 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1000 40 0 0 {name=l19 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1320 80 0 1 {name=l20 sig_type=std_logic lab=CMS}
C {devices/lab_pin.sym} 1000 80 0 0 {name=l21 sig_type=std_logic lab=CMS}
C {devices/lab_pin.sym} 1000 120 0 0 {name=l22 sig_type=std_logic lab=IBIAS}
C {devices/capa.sym} 1480 -60 0 0 {name=CLOADP m=1 value=2p}
C {devices/lab_pin.sym} 1480 -110 0 1 {name=l23 sig_type=std_logic lab=OUTP}
C {devices/gnd.sym} 1480 -10 0 0 {name=l24 lab=GND}
C {devices/capa.sym} 1620 -60 0 0 {name=CLOADN m=1 value=2p}
C {devices/lab_pin.sym} 1620 -110 0 1 {name=l25 sig_type=std_logic lab=OUTN}
C {devices/gnd.sym} 1620 -10 0 0 {name=l26 lab=GND}
C {devices/code_shown.sym} 1900 -500 0 0 {name=SIMULATION only_toplevel=false value=".param vcm=2.0 window=153.8n edge=0.5n t_step=5n t_end=\{t_step+2*window\}
.param start=0 final=0
.param n1p_start=\{vdd-1.1\} n1n_start=\{vdd-1.1\} m_start=\{vdd-1.95\} vsv_start=\{vdd-1.85\}
.param vint_start=\{vdd-1.55\} vsk_start=0.95
.csparam t_step=\{t_step\} t_window=\{t_step+window\} t_end=\{t_end\}
.option reltol=1e-5 vntol=1e-8

* STARTING GUESS
* The block can latch with its outputs at a rail, so every operating point is steered to
* the state in which the outputs follow the input. The loop and bias nodes get the offset
* bench's nodesets, and the full-scale points start from the loop nodes of the zero point.
.nodeset v(outp)=\{vcm+start/2\} v(outn)=\{vcm-start/2\} v(cms)=\{vcm\}
.nodeset v(xdut.n1p)=\{n1p_start\} v(xdut.n1n)=\{n1n_start\} v(xdut.m)=\{m_start\}
.nodeset v(xdut.vsv)=\{vsv_start\} v(xdut.vint)=\{vint_start\} v(xdut.vsk)=\{vsk_start\}
.nodeset v(xdut.vbp)=\{vdd-1.55\} v(xdut.vcn)=1.4 v(xdut.vref)=\{vdd-1.95\} v(xdut.vrd)=\{vdd-1.1\}
.nodeset v(xdut.su)=0.04

* 1 TOhm from every node to ground keeps CMS tied where the sense resistors' model opens
* in a Newton step that runs far off (see the offset bench).
.option rshunt=1e12

.control
set num_threads=1

* ZERO INPUT
op
set loop_nodes = ( n1p n1n m vsv vint vsk )
foreach node $loop_nodes
  let zero = v(xdut.$node)
  set \{$node\}_zero = $&zero
end

* BOTH STEPS
* Each step starts from the operating point at one full scale, and its final value is the
* operating point at the other, so no step waits for the slow loops to settle. The error
* is read on the output less the input, which holds still after the edge. The falling
* output is OUTN on the rising step and OUTP on the falling one.
set band = 244e-6
set worst_error = 0
set worst_deviation = 0
set slowest = 0
set slowest_slew = 1e3
foreach final 1 -1
  if $final gt 0
    set start = -1
    set falling = outn
  else
    set start = 1
    set falling = outp
  end
  alterparam n1p_start = $n1p_zero
  alterparam n1n_start = $n1n_zero
  alterparam m_start = $m_zero
  alterparam vsv_start = $vsv_zero
  alterparam vint_start = $vint_zero
  alterparam vsk_start = $vsk_zero

  * FINAL VALUE
  alterparam start = $final
  alterparam final = $final
  reset
  op
  let dev_final = v(outp) - v(outn) - v(inp) + v(inn)
  let falling_final = v($falling)
  set dev_final = $&dev_final
  set falling_final = $&falling_final

  * STEP
  * The maximum step is 1 ns. Against 0.1 ns it moved the error on the extracted block
  * at tt by 0.1 percent and took a third of the time.
  alterparam start = $start
  reset
  tran 0.1n $&t_end 0 1n
  let dev = v(outp) - v(outn) - v(inp) + v(inn)
  meas tran dev_window find dev at=$&t_window
  meas tran falling_start find v($falling) at=$&t_step

  * ERROR AGAINST THE FINAL VALUE
  let error = abs(dev_window - $dev_final)
  if error gt $worst_error
    set worst_error = $&error
  end
  let deviation = abs($dev_final)
  if deviation gt $worst_deviation
    set worst_deviation = $&deviation
  end

  * SETTLING TIME
  * The last sample outside the band, so a step still outside it at the end of the run
  * reads as the run's length after the edge.
  let outside = (time gt t_step) * (abs(dev - $dev_final) gt $band)
  let settle = vecmax(time * outside) - t_step
  if settle gt $slowest
    set slowest = $&settle
  end

  * FALLING SLEW RATE
  * A crossing is the first sample past its level, within one step. An edge that
  * does not fall counts as 0 V/us, and both crossings in one sample are taken as 0.1 ns
  * apart, since a zero interval would void the run.
  let slew = 0
  let swing = falling_start - $falling_final
  if swing gt 0
    let after = time gt t_step
    let cross_20 = vecmin(time + 1 - after * (v($falling) lt falling_start - 0.2 * swing))
    let cross_80 = vecmin(time + 1 - after * (v($falling) lt falling_start - 0.8 * swing))
    if cross_80 lt t_end
      let interval = cross_80 - cross_20
      if interval lt 1e-10
        let interval = 1e-10
      end
      let slew = 0.6e-6 * swing / interval
    end
  end
  if slew lt $slowest_slew
    set slowest_slew = $&slew
  end
end

* FIGURES
* A clipped or stuck output is close to its own final value, so each final value is also
* held against the applied input (6 mV of offset and 2 mV of gain error).
let error_uv = 1e6 * $worst_error
let settled = 0
if $worst_deviation gt 8m
  let error_uv = 1e6 * $worst_deviation
else
  if error_uv le 244
    let settled = 1
  end
end
let t_settle_ns = 1e9 * $slowest
let sr_fall_vus = $slowest_slew
print error_uv
print settled
print t_settle_ns
print sr_fall_vus
.endc"}

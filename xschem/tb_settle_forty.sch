v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SETTLING BENCH, LONG FORM WITH FORTY WINDOWS BEFORE EACH STEP} 0 -520 0 0 0.6 0.6 {}
T {unity gain, 2 pF per side, 2 Vpp differential steps in both directions} 0 -470 0 0 0.3 0.3 {}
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
C {devices/vsource.sym} 40 0 0 0 {name=VINP value="PWL(0 \{vcm\} 10n \{vcm\} 60n \{vcm-0.5\} \{t_rise\} \{vcm-0.5\} \{t_rise+edge\} \{vcm+0.5\} \{t_fall\} \{vcm+0.5\} \{t_fall+edge\} \{vcm-0.5\})"}
C {devices/lab_pin.sym} 40 -50 0 1 {name=l7 sig_type=std_logic lab=INP}
C {devices/gnd.sym} 40 50 0 0 {name=l8 lab=GND}
C {devices/vsource.sym} 40 160 0 0 {name=VINN value="PWL(0 \{vcm\} 10n \{vcm\} 60n \{vcm+0.5\} \{t_rise\} \{vcm+0.5\} \{t_rise+edge\} \{vcm-0.5\} \{t_fall\} \{vcm-0.5\} \{t_fall+edge\} \{vcm+0.5\})"}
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
C {devices/code_shown.sym} 1900 -500 0 0 {name=SIMULATION only_toplevel=false value=".param vcm=2.0 window=153.8n edge=0.5n
.param t_rise=\{40*window\} t_fall=\{80*window\} t_end=\{120*window\}
.csparam window=\{window\} t_rise=\{t_rise\} t_fall=\{t_fall\} t_end=\{t_end\}
.option reltol=1e-5 vntol=1e-8

* STARTING GUESS
* The block can latch with its outputs at a rail, so the first operating point is steered
* to the zero-input state. The block's loop and bias nodes get the offset bench's nodesets.
* Without them, Newton can miss the node-1 servo and fall back on gmin stepping, which at
* ss_hot left some samples with their outputs below ground and the transient stopped at
* its first step.
.nodeset v(outp)=\{vcm\} v(outn)=\{vcm\} v(cms)=\{vcm\}
.nodeset v(xdut.n1p)=\{vdd-1.1\} v(xdut.n1n)=\{vdd-1.1\} v(xdut.m)=\{vdd-1.95\}
.nodeset v(xdut.vsv)=\{vdd-1.85\} v(xdut.vint)=\{vdd-1.55\} v(xdut.vsk)=0.95
.nodeset v(xdut.vbp)=\{vdd-1.55\} v(xdut.vcn)=1.4 v(xdut.vref)=\{vdd-1.95\} v(xdut.vrd)=\{vdd-1.1\}
.nodeset v(xdut.su)=0.04

* 1 TOhm from every node to ground keeps CMS tied where the sense resistors' model opens
* in a Newton step that runs far off (see the offset bench).
.option rshunt=1e12

.control
* The inputs leave zero at 10 ns and reach -1 V by 60 ns, so the run starts from the
* zero-input operating point. Each step waits forty windows, against the long form's ten,
* so that the CMFB integrator and the output-current servo have settled at full scale.
* The maximum step is 1 ns, which moved the long form's error by 1 uV at tt.
tran 0.1n $&t_end 0 1n
let dev = v(outp) - v(outn) - v(inp) + v(inn)
let t_rise_window = t_rise + window
let t_fall_window = t_fall + window

* ERROR AGAINST THE FINAL VALUE
* We measure the output less the input, which holds still after each edge. Its values are
* small, so the seven digits that meas keeps resolve far below a microvolt.
meas tran dev_rise_window find dev at=$&t_rise_window
meas tran dev_rise_final find dev at=$&t_fall
meas tran dev_fall_window find dev at=$&t_fall_window
meas tran dev_fall_final find dev at=$&t_end
let error_rise = abs(dev_rise_window - dev_rise_final)
let error_fall = abs(dev_fall_window - dev_fall_final)
let error_uv = 1e6 * error_rise
if error_fall gt error_rise
  let error_uv = 1e6 * error_fall
end

* FINAL VALUE AGAINST THE INPUT
* A clipped or stuck output is close to its own final value, so we also hold each final
* value against the applied input (6 mV of offset and 2 mV of gain error).
let deviation = abs(dev_rise_final)
if abs(dev_fall_final) gt deviation
  let deviation = abs(dev_fall_final)
end
let settled = 0
if deviation gt 8m
  let error_uv = 1e6 * deviation
else
  if error_uv le 244
    let settled = 1
  end
end

* SETTLING TIME
let band = 244u
let out_rise = (time gt t_rise) * (time lt t_fall) * (abs(dev - dev_rise_final) gt band)
let out_fall = (time gt t_fall) * (abs(dev - dev_fall_final) gt band)
let settle_rise = vecmax(time * out_rise) - t_rise
let settle_fall = vecmax(time * out_fall) - t_fall
let t_settle_ns = 0
if settle_rise gt 0
  let t_settle_ns = 1e9 * settle_rise
end
if 1e9 * settle_fall gt t_settle_ns
  let t_settle_ns = 1e9 * settle_fall
end

* FALLING SLEW RATE
* OUTN falls on the rising step and OUTP on the step back. A crossing is the first sample
* past its level, which is within the 0.1 ns step. An edge that does not fall from its
* start to its end counts as 0 V/us. Both crossings in one step are taken as one step
* apart, since a zero interval would void the run.
meas tran outn_start find v(outn) at=$&t_rise
meas tran outn_end find v(outn) at=$&t_fall
meas tran outp_start find v(outp) at=$&t_fall
meas tran outp_end find v(outp) at=$&t_end
let sr_outn = 0
let swing = outn_start - outn_end
if swing gt 0
  let window_rise = (time gt t_rise) * (time lt t_fall)
  let outn_20 = vecmin(time + 1 - window_rise * (v(outn) lt outn_start - 0.2 * swing))
  let outn_80 = vecmin(time + 1 - window_rise * (v(outn) lt outn_start - 0.8 * swing))
  if outn_80 lt t_fall
    let interval = outn_80 - outn_20
    if interval lt 1e-10
      let interval = 1e-10
    end
    let sr_outn = 0.6e-6 * swing / interval
  end
end
let sr_outp = 0
let swing = outp_start - outp_end
if swing gt 0
  let window_fall = time gt t_fall
  let outp_20 = vecmin(time + 1 - window_fall * (v(outp) lt outp_start - 0.2 * swing))
  let outp_80 = vecmin(time + 1 - window_fall * (v(outp) lt outp_start - 0.8 * swing))
  if outp_80 lt t_end
    let interval = outp_80 - outp_20
    if interval lt 1e-10
      let interval = 1e-10
    end
    let sr_outp = 0.6e-6 * swing / interval
  end
end
let sr_fall_vus = sr_outn
if sr_outp lt sr_outn
  let sr_fall_vus = sr_outp
end

print error_uv
print settled
print t_settle_ns
print sr_fall_vus
.endc"}

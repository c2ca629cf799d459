v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LOOP BENCH} 0 -520 0 0 0.6 0.6 {}
T {differential loop gain in unity gain, probed in both feedback wires, at zero and at plus and minus 1 V input} 0 -470 0 0 0.3 0.3 {}
T {SUPPLY, BIAS AND COMMON MODE} 0 -400 0 0 0.4 0.4 {}
T {INPUTS} 0 -140 0 0 0.4 0.4 {}
T {LOADS} 1440 -180 0 0 0.4 0.4 {}
T {PROBES} 0 360 0 0 0.4 0.4 {}
T {a voltage source in each feedback wire and a current source into each FB pin} 0 400 0 0 0.3 0.3 {}
N 40 -300 40 -280 {}
N 40 -220 40 -200 {}
N 200 -300 200 -280 {}
N 200 -220 200 -200 {}
N 360 -300 360 -280 {}
N 360 -220 360 -200 {}
N 40 -50 40 -30 {}
N 40 30 40 50 {}
N 200 -50 200 -30 {}
N 200 30 200 50 {}
N 1480 -110 1480 -90 {}
N 1480 -30 1480 -10 {}
N 1620 -110 1620 -90 {}
N 1620 -30 1620 -10 {}
N 1160 -220 1160 -200 {}
N 1160 200 1160 220 {}
N 1000 -120 1020 -120 {}
N 1000 -80 1020 -80 {}
N 1000 -40 1020 -40 {}
N 1000 0 1020 0 {}
N 1000 40 1020 40 {}
N 1000 80 1020 80 {}
N 1000 120 1020 120 {}
N 1300 -80 1320 -80 {}
N 1300 -40 1320 -40 {}
N 1300 80 1320 80 {}
N 40 510 40 530 {}
N 40 590 40 610 {}
N 200 510 200 530 {}
N 200 590 200 610 {}
N 360 510 360 530 {}
N 360 590 360 610 {}
N 520 510 520 530 {}
N 520 590 520 610 {}
C {devices/vsource.sym} 40 -250 0 0 {name=VVDD value=\{vdd\}}
C {devices/lab_pin.sym} 40 -300 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/gnd.sym} 40 -200 0 0 {name=l2 lab=GND}
C {devices/isource.sym} 200 -250 0 0 {name=IIBIAS value=10u}
C {devices/lab_pin.sym} 200 -300 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 200 -200 0 1 {name=l4 sig_type=std_logic lab=IBIAS}
C {devices/vsource.sym} 360 -250 0 0 {name=VVCM value=\{vcm\}}
C {devices/lab_pin.sym} 360 -300 0 1 {name=l5 sig_type=std_logic lab=VCM}
C {devices/gnd.sym} 360 -200 0 0 {name=l6 lab=GND}
C {devices/vsource.sym} 40 0 0 0 {name=VINP value=\{vcm+vd/2\}}
C {devices/lab_pin.sym} 40 -50 0 1 {name=l7 sig_type=std_logic lab=INP}
C {devices/gnd.sym} 40 50 0 0 {name=l8 lab=GND}
C {devices/vsource.sym} 200 0 0 0 {name=VINN value=\{vcm-vd/2\}}
C {devices/lab_pin.sym} 200 -50 0 1 {name=l9 sig_type=std_logic lab=INN}
C {devices/gnd.sym} 200 50 0 0 {name=l10 lab=GND}
C {devices/capa.sym} 1480 -60 0 0 {name=CLOADP m=1 value=2p}
C {devices/lab_pin.sym} 1480 -110 0 1 {name=l11 sig_type=std_logic lab=OUTP}
C {devices/gnd.sym} 1480 -10 0 0 {name=l12 lab=GND}
C {devices/capa.sym} 1620 -60 0 0 {name=CLOADN m=1 value=2p}
C {devices/lab_pin.sym} 1620 -110 0 1 {name=l13 sig_type=std_logic lab=OUTN}
C {devices/gnd.sym} 1620 -10 0 0 {name=l14 lab=GND}
C {fdda.sym} 1160 0 0 0 {name=xdut}
C {devices/lab_pin.sym} 1160 -220 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {devices/gnd.sym} 1160 220 0 0 {name=l16 lab=GND}
C {devices/lab_pin.sym} 1000 -120 0 0 {name=l17 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 1000 -80 0 0 {name=l18 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1000 -40 0 0 {name=l19 sig_type=std_logic lab=FBP}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l20 sig_type=std_logic lab=FBN}
C {devices/lab_pin.sym} 1000 40 0 0 {name=l21 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1000 80 0 0 {name=l22 sig_type=std_logic lab=CMS}
C {devices/lab_pin.sym} 1000 120 0 0 {name=l23 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1320 -80 0 1 {name=l24 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1320 -40 0 1 {name=l25 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1320 80 0 1 {name=l26 sig_type=std_logic lab=CMS}
C {devices/vsource.sym} 40 560 0 0 {name=VPROBEP value="DC 0 AC 0.5"}
C {devices/lab_pin.sym} 40 510 0 1 {name=l27 sig_type=std_logic lab=FBP}
C {devices/lab_pin.sym} 40 610 0 1 {name=l28 sig_type=std_logic lab=OUTP}
C {devices/vsource.sym} 200 560 0 0 {name=VPROBEN value="DC 0 AC 0.5 180"}
C {devices/lab_pin.sym} 200 510 0 1 {name=l29 sig_type=std_logic lab=FBN}
C {devices/lab_pin.sym} 200 610 0 1 {name=l30 sig_type=std_logic lab=OUTN}
C {devices/isource.sym} 360 560 2 0 {name=IPROBEP value="DC 0 AC 0"}
C {devices/lab_pin.sym} 360 510 0 1 {name=l31 sig_type=std_logic lab=FBP}
C {devices/gnd.sym} 360 610 0 0 {name=l32 lab=GND}
C {devices/isource.sym} 520 560 2 0 {name=IPROBEN value="DC 0 AC 0 180"}
C {devices/lab_pin.sym} 520 510 0 1 {name=l33 sig_type=std_logic lab=FBN}
C {devices/gnd.sym} 520 610 0 0 {name=l34 lab=GND}
C {devices/code_shown.sym} 1900 -500 0 0 {name=SIMULATION only_toplevel=false value=".param vcm=2.0 vd=0 n1p_start=\{vdd-1.1\} n1n_start=\{vdd-1.1\}
.param m_start=\{vdd-1.95\} vsv_start=\{vdd-1.85\} vint_start=\{vdd-1.55\} vsk_start=0.95

* The block has latched states, so each operating point is steered to the one in
* which the outputs follow the input.
* The loop and bias nodes get the offset bench's nodesets, and 1 TOhm from every
* node to ground keeps CMS tied where Newton runs far off (see the offset bench).
.nodeset v(outp)=\{vcm+vd/2\} v(outn)=\{vcm-vd/2\} v(cms)=\{vcm\}
.nodeset v(xdut.n1p)=\{n1p_start\} v(xdut.n1n)=\{n1n_start\}
.nodeset v(xdut.m)=\{m_start\} v(xdut.vsv)=\{vsv_start\} v(xdut.vint)=\{vint_start\} v(xdut.vsk)=\{vsk_start\}
.nodeset v(xdut.vbp)=\{vdd-1.55\} v(xdut.vcn)=1.4 v(xdut.vref)=\{vdd-1.95\} v(xdut.vrd)=\{vdd-1.1\} v(xdut.su)=0.04

.option rshunt=1e12

.control
set num_threads=1

* Bookkeeping vectors live in the const plot and outlast every run. A case whose
* crossing is not measured keeps its margin at -1000 degrees.
let worst_pm = 1e3
let margin = -1e3
let ugf_mhz = 0
let n1p_zero = 0
let n1n_zero = 0
let m_zero = 0
let vsv_zero = 0
let vint_zero = 0
let vsk_zero = 0
let gain_db = 0

foreach input 0 1 -1
  set case = zero
  if $input gt 0
    set case = plus
  end
  if $input lt 0
    set case = minus
  end
  let margin = -1e3

  * OPERATING POINT
  * Node 1 starts 1.1 V below VDD at zero input, where the gates of the output
  * devices pass the sink current. signoff runs ngspice in HSPICE mode, where a DC
  * sweep solves each point afresh, so the points at plus and minus 1 V start
  * from node 1 of the zero point instead.
  alterparam vd = $input
  if $input ne 0
    alterparam n1p_start = $&n1p_zero
    alterparam n1n_start = $&n1n_zero
    alterparam m_start = $&m_zero
    alterparam vsv_start = $&vsv_zero
    alterparam vint_start = $&vint_zero
    alterparam vsk_start = $&vsk_zero
  end
  reset
  op
  if $input eq 0
    let n1p_zero = v(xdut.n1p)
    let n1n_zero = v(xdut.n1n)
    let m_zero = v(xdut.m)
    let vsv_zero = v(xdut.vsv)
    let vint_zero = v(xdut.vint)
    let vsk_zero = v(xdut.vsk)
  end
  let output_cm = (v(outp) + v(outn))/2
  let output_diff = v(outp) - v(outn)
  echo \\"output_cm_\{$case\}_v = $&output_cm\\"

  * In unity gain the right state has the input across the outputs and VCM as
  * their mean. A wrong state lifts the crossing level out of reach, so that the
  * crossing measure fails and voids the run.
  let wrong = (abs(output_cm - v(vcm)) gt 0.1) or (abs(output_diff - $input) gt 0.05)
  set crossing = 0
  if wrong
    echo \\"The operating point at $input V input is not the unity-gain state.\\"
    set crossing = 1e3
  end

  * LOOP GAIN
  * Twenty points a decade read the margin within 0.05 degree of fifty on the
  * extracted block at every corner, in half the time.
  * Each feedback wire holds a voltage probe (first run) and a current probe into
  * the FB pin (second run), combined after Tian. Voltages and probe currents are
  * taken on the FB side, with the current flowing from FB to the output. The FB
  * gates load the outputs with their capacitance, so that voltage injection alone
  * reads the margin high.
  ac dec 20 1 1g
  let v_voltage = v(fbp) - v(fbn)
  let i_voltage = i(vprobep) - i(vproben)
  set voltage_run = $curplot
  alter vprobep acmag=0
  alter vproben acmag=0
  alter iprobep acmag=0.5
  alter iproben acmag=0.5
  ac dec 20 1 1g
  let v1 = \{$voltage_run\}.v_voltage
  let i1 = \{$voltage_run\}.i_voltage
  let v2 = v(fbp) - v(fbn)
  let i2 = i(vprobep) - i(vproben)
  let loop_gain = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
  let loop_db = db(loop_gain)
  let loop_phase = 180/pi*cph(loop_gain)

  * MARGIN
  meas ac crossing_\{$case\}_hz when loop_db=$crossing
  meas ac phase_\{$case\}_deg find loop_phase when loop_db=$crossing
  * wrapped to -180 to 180 degrees
  let margin = 180 + phase_\{$case\}_deg - 360*floor((360 + phase_\{$case\}_deg)/360)
  echo \\"pm_\{$case\}_deg = $&margin\\"
  if margin lt worst_pm
    let worst_pm = margin
  end
  if $input eq 0
    let ugf_mhz = crossing_\{$case\}_hz/1e6
    * gain at 1 Hz, the first point
    let gain_db = loop_db[0]
  end
end

* FIGURES
echo \\"pm_deg = $&worst_pm\\"
echo \\"ugf_mhz = $&ugf_mhz\\"
echo \\"gain_db = $&gain_db\\"
.endc"}

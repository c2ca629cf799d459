v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {POWER-UP BENCH, LONG FORM} 0 -520 0 0 0.6 0.6 {}
T {unity gain, 2 pF per side, supply, reference and inputs ramped from zero, then IBIAS} 0 -470 0 0 0.3 0.3 {}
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
C {devices/vsource.sym} 40 -250 0 0 {name=VVDD value="PWL(0 0 \{ramp\} \{vdd\})"}
C {devices/lab_pin.sym} 40 -300 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/gnd.sym} 40 -200 0 0 {name=l2 lab=GND}
C {devices/isource.sym} 200 -250 0 0 {name=IIBIAS value="PWL(0 0 \{ramp\} 0 \{2*ramp\} \{ibias\})"}
C {devices/lab_pin.sym} 200 -300 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 200 -200 0 1 {name=l4 sig_type=std_logic lab=IBIAS}
C {devices/vsource.sym} 360 -250 0 0 {name=VVCM value="PWL(0 0 \{ramp\} \{vcm\})"}
C {devices/lab_pin.sym} 360 -300 0 1 {name=l5 sig_type=std_logic lab=VCM}
C {devices/gnd.sym} 360 -200 0 0 {name=l6 lab=GND}
C {devices/vsource.sym} 40 0 0 0 {name=VINP value="PWL(0 0 \{ramp\} \{vcm\})"}
C {devices/lab_pin.sym} 40 -50 0 1 {name=l7 sig_type=std_logic lab=INP}
C {devices/gnd.sym} 40 50 0 0 {name=l8 lab=GND}
C {devices/vsource.sym} 40 160 0 0 {name=VINN value="PWL(0 0 \{ramp\} \{vcm\})"}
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
C {devices/code_shown.sym} 1900 -500 0 0 {name=SIMULATION only_toplevel=false value=".param vcm=2.0 ibias=10u ramp=1u t_end=10u t_hold=\{t_end-2u\}
.csparam t_end=\{t_end\} t_hold=\{t_hold\}
* The trapezoidal default stops the ss_hot run on the supply ramp (timestep too small).
.option method=gear

.control
* Every node starts at 0 V, so the run is a power-up from zero (Cases from a second
* review of the plan, case 1). The outputs must reach VCM and stay there.
* IBIAS comes last. It stays at 0 through the first ramp and rises to its full
* value over a second one.
tran 1n $&t_end uic
let cm_error = 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))
let differential = 1000 * (v(outp) - v(outn))

* WORST ERROR OVER THE LAST TWO MICROSECONDS
* A ringing output can cross VCM at any one instant, so we take the extremes.
meas tran cm_high max cm_error from=$&t_hold to=$&t_end
meas tran cm_low min cm_error from=$&t_hold to=$&t_end
meas tran vd_high max differential from=$&t_hold to=$&t_end
meas tran vd_low min differential from=$&t_hold to=$&t_end
let cm_err_mv = cm_high
if abs(cm_low) gt abs(cm_high)
  let cm_err_mv = cm_low
end
let vd_mv = vd_high
if abs(vd_low) gt abs(vd_high)
  let vd_mv = vd_low
end
print cm_err_mv vd_mv

* LAST TIME OUTSIDE 20 MV OF VCM
let outside = abs(cm_error) gt 20
let start_us = 1e6 * vecmax(time * outside)
print start_us
.endc
"}

* HAND FIGURES
* Both loops have the poles p1 = 1/(r1 c1) at node 1 and p2 = 1/(r2 (2 pF + cfb))
* at the outputs, where 2 pF is the bench's load. With r2 = 4 kOhm and cfb = 0.5 pF,
* p2 = 100 Mrad/s. The low-frequency gains are gm1 r1 gm2 r2 = 1000 (differential)
* and gcm r1 gm2 r2 = 500 (common mode).
*
* With GBW = gain p1 and k = p2/GBW, the crossing x = wu/GBW solves
* x^2 (1 + x^2/k^2) = 1 while p1 << wu, and PM = 90 - atan(x/k) + atan(p1/wu).
*
* | c1    | loop         | GBW (Mrad/s) | k   | x     | ugf (MHz) | PM (deg) |
* |-------|--------------|--------------|-----|-------|-----------|----------|
* | 15 pF | differential | 66.7         | 1.5 | 0.866 | 9.19      | 60.07    |
* | 15 pF | common mode  | 33.3         | 3   | 0.953 | 5.06      | 72.50    |
* | 10 pF | differential | 100          | 1   | 0.786 | 12.51     | 51.90    |
* | 10 pF | common mode  | 50           | 2   | 0.910 | 7.24      | 65.66    |
*
* At k = 1.5, x^2 = 3/4 and atan(x/k) = atan(1/sqrt(3)) = 30 deg, so the first
* margin is 60 deg plus atan(p1/wu) = 0.07 deg.
*
* Node 1 is brought out as N1P and N1N, so that the benches find it as xdut.n1p
* and xdut.n1n for their nodesets. sense_offset shifts the sensed common mode,
* and with it the outputs, away from VCM.
*
* cfb stands for the FB gates. It sits inside the loop, so that only a probe that
* finds the true return ratio reads 60.07 deg. Voltage injection alone reads
* 66.2 deg here.
*
* The inner common-mode path drives each node 1 with ginner (1 + inner_slope vd)
* per volt of the FB gates' mean above VCM, where vd is the DC differential input
* and ginner = inner_gain/(r1 gm2 r2). With CMX held, the output common mode
* returns through this path alone, in phase, so the inner loop gain is
* inner_gain (1 + inner_slope vd) up to p1 and smaller above it. At 1 Hz, the
* bench's first point, p1 takes 4e-9 of it, and its peak is the gain at 1 Hz.
*
* | inner_gain | inner_slope | zero (dB) | plus (dB) | minus (dB) |
* |------------|-------------|-----------|-----------|------------|
* | 0.001      | 0           | -60       | -60       | -60        |
* | 0.5        | 0           | -6.02     | -6.02     | -6.02      |
* | 0.95       | 0           | -0.45     | -0.45     | -0.45      |
* | 1.05       | 0           | 0.42      | 0.42      | 0.42       |
* | 2          | 0           | 6.02      | 6.02      | 6.02       |
* | 0.5        | 0.5         | -6.02     | -2.50     | -12.04     |
* | 0.5        | -0.5        | -6.02     | -12.04    | -2.50      |
*
* The path carries no current in the unity-gain state, where the outputs' mean is
* VCM, so that it leaves the operating point and the margins above as they are.
* inner_gain defaults to 0.001, not 0, because the bench voids an inner loop of
* exactly nothing, as it would a probe that reads nothing.
.subckt two_pole VDD VSS INP INN FBP FBN OUTP OUTN VCM CMS CMX IBIAS N1P N1N c1=15p sense_offset=0
+ inner_gain=0.001 inner_slope=0
.param gm1=100u r1=1meg gm2=2.5m r2=4k gcm=50u cfb=0.5p
.param ginner={inner_gain/(r1*gm2*r2)}

* first stage
G_INP VSS N1P INP INN {gm1/2}
G_FBP VSS N1P FBN FBP {gm1/2}
G_INN VSS N1N INN INP {gm1/2}
G_FBN VSS N1N FBP FBN {gm1/2}
G_CMP VSS N1P VCM CMX {gcm}
G_CMN VSS N1N VCM CMX {gcm}
B_INNERP VSS N1P I = {ginner}*(1 + {inner_slope}*(V(INP) - V(INN)))*((V(FBP) + V(FBN))/2 - V(VCM))
B_INNERN VSS N1N I = {ginner}*(1 + {inner_slope}*(V(INP) - V(INN)))*((V(FBP) + V(FBN))/2 - V(VCM))
R_1P N1P VSS {r1}
R_1N N1N VSS {r1}
C_1P N1P VSS {c1}
C_1N N1N VSS {c1}

* second stage
G_2P VSS OUTP N1P VSS {gm2}
G_2N VSS OUTN N1N VSS {gm2}
R_2P OUTP VCM {r2}
R_2N OUTN VCM {r2}
C_FBP FBP VSS {cfb}
C_FBN FBN VSS {cfb}

* common-mode sense
B_CMS CMS VSS V = (V(OUTP) + V(OUTN))/2 + {sense_offset}
C_CMX CMX VSS 50f

* bias input
R_IBIAS IBIAS VSS 100k
.ends

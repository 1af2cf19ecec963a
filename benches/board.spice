* External parts of the receiver board: lumped, fixed over corners. Inductors have Q = 30 and
* capacitors Q = 200 at 433.92 MHz, each as a series resistance. The values were solved on the
* extracted core at typical, with the pad allowance below: the match for the least S11 with R_g at
* 3 kOhm, the tank for the gain's centre on the carrier.
.param w0=2.72641e9

* Pad allowance on RFIN and TANK. The kit's bondpad model is an empty placeholder, so we estimate
* 100 fF a pin: about 50 fF for a 70 um TopMetal2 pad over the substrate and 50 fF for a small
* diode pair for ESD.
.param cpad=100f

* Board tolerances, zero spread unless a run sets them: the pins' extra shunt capacitance, which
* adds to the pad allowance, and a scale on each inductor that its Q-setting resistance follows.
.param c_rfin_extra=0  ; on RFIN, F
.param c_tank_extra=0  ; on TANK, F
.param l_match_scale=1  ; LM
.param l_tank_scale=1  ; LT

.subckt board_match PORT RFIN
LM PORT LMX {134n*l_match_scale}  ; series L-match inductor, with the shunt C turns the input's real part into 50 ohm
RLM LMX RFIN {w0*134n*l_match_scale/30}
CM RFIN CMX 0.44p  ; shunt L-match capacitor
RCM CMX 0 {1/(w0*0.44p*200)}
CPAD RFIN 0 {cpad + c_rfin_extra}  ; pad and ESD of the RFIN pin, and the board's spread
.ends board_match

.subckt board_tank TANK
LT TANK LTX {105n*l_tank_scale}  ; returns TANK to ground at dc
RLT LTX 0 {w0*105n*l_tank_scale/30}
CT TANK CTX 0.88p  ; centres the gain from the port to TANK on 433.92 MHz at typical, with the pad and the extracted core
RCT CTX 0 {1/(w0*0.88p*200)}
CPAD TANK 0 {cpad + c_tank_extra}  ; pad and ESD of the TANK pin, and the board's spread
.ends board_tank

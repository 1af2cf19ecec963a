* External parts of the receiver board: lumped, fixed over corners. Inductors have Q = 30 and
* capacitors Q = 200 at 433.92 MHz, each as a series resistance.
.param w0=2.72641e9

.subckt board_match PORT RFIN
LM PORT LMX 114n  ; series L-match inductor
RLM LMX RFIN {w0*114n/30}
CM RFIN CMX 0.85p  ; shunt L-match capacitor
RCM CMX 0 {1/(w0*0.85p*200)}
.ends board_match

.subckt board_tank TANK
LT TANK LTX 90n  ; returns TANK to ground at dc
RLT LTX 0 {w0*90n/30}
CT TANK CTX 1.377p  ; tunes the tank with the on-chip parasitics to 433.92 MHz
RCT CTX 0 {1/(w0*1.377p*200)}
.ends board_tank

* External parts of the receiver board: lumped, fixed over corners. Inductors have Q = 30 and
* capacitors Q = 200 at 433.92 MHz, each as a series resistance.
.param w0=2.72641e9

.subckt board_match PORT RFIN
LM PORT LMX 127.7n  ; series L-match inductor, with the shunt C turns R_g into 50 ohm
RLM LMX RFIN {w0*127.7n/30}
CM RFIN CMX 0.58p  ; shunt L-match capacitor
RCM CMX 0 {1/(w0*0.58p*200)}
.ends board_match

.subckt board_tank TANK
LT TANK LTX 90n  ; returns TANK to ground at dc
RLT LTX 0 {w0*90n/30}
CT TANK CTX 1.34p  ; tunes the tank with the on-chip parasitics to 433.92 MHz
RCT CTX 0 {1/(w0*1.34p*200)}
.ends board_tank

Positive feedback loop below unity at dc that peaks through unity at a resonance
* inverting stage, gain 0.6
G1 A 0 X 0 0.06m
RA A 0 10k

* inverting second-order low pass, 1 MHz, Q of 4
E2 P 0 A 0 -1
RS P Q 15.708
LS Q B 10u
CB B 0 2.533n

* driver and input, which load the break by 2/3
E1 D 0 B 0 1
RO D Y 1k
RIN X 0 2k

* injection
VLOOP X Y dc 0 ac 0
ILOOP 0 X dc 0 ac 0
.end

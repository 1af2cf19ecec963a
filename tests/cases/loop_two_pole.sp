Two-pole loop of known gain, broken between a 1 kOhm driver and a 2 kOhm input
* inverting stage, gain 10, pole 1/(2 pi 10k 1.6n)
G1 A 0 X 0 1m
RA A 0 10k
CA A 0 1.6n

* non-inverting stage, gain 3, pole 1/(2 pi 10k 80p)
G2 0 B A 0 0.3m
RB B 0 10k
CB B 0 80p

* driver and input, which load the break by 2/3
E1 D 0 B 0 1
RO D Y 1k
RIN X 0 2k

* injection
VLOOP X Y dc 0 ac 0
ILOOP 0 X dc 0 ac 0
.end

# Noise figure in the track state, attempt 2: a 105 nH tank

Change: the tank between the 90 nH of the previous release and the 120 nH of attempt 1, 105 nH and 0.88 pF, solved again on the extracted core for the centre of the gain on the carrier at typical (+0.03 MHz). The hold-state load of attempt 1 stays.

Runs: nf and stability at the fast and fast, 1.08 V cases with the tank scaled through `--at` (l_tank_scale and c_tank_extra standing in for LT and CT) at 105 and 110 nH, then nf, stability and wake_abort on the extracted core at the three corners with the board file changed (`signoff sim`).

| Tank | nf_track_db at fast | at ff, 1.08 V, 85 C | Stability at slow, clocked |
| --- | --- | --- | --- |
| 90 nH, about 1.10 pF | 21.24 dB (study) | not run | -22.50 dB |
| 105 nH, about 0.88 pF | 20.61 dB | 21.50 dB | -20.92 dB |
| 110 nH, about 0.82 pF | 20.47 dB | 21.36 dB | -20.55 dB |
| 120 nH, 0.72 pF | 20.25 dB | 21.13 dB | -19.85 dB |

With the board file at 105 nH and 0.88 pF:

| Corner | nf_track_db | Hold-state estimate, short / long | Stability, static / clocked |
| --- | --- | --- | --- |
| typical | 18.68 dB | 17.18 / 17.25 dB | -25.69 / -28.01 dB |
| slow | 17.93 dB | 16.62 / 16.64 dB | -25.56 / -20.94 dB |
| fast | 20.70 dB | 19.27 / 19.43 dB | -27.19 / -21.90 dB |

The noise figure and the stability row trade against each other through the tank's capacitance: a smaller capacitor gives more gain ahead of the sampler, and a larger share of the charge that C_H gives back.

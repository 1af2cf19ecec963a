# Noise figure in the track state, attempt 1: hold-state load and a 120 nH tank

Change: the sampler gets a hold-state load, a switch equal to the sampling switch with its gate on APB and a 135 fF cap_cmim behind it, so the tank carries the same capacitance and loss whether the switch tracks or holds (commit b3b2feb). The board's tank goes from 90 nH and 1.245 pF to 120 nH and 0.72 pF, solved again for the centre of the gain on the carrier at typical (-0.08 MHz), for more gain ahead of the sampler.

Before the change, nf_track_db read 26.49 dB at typical (commit 5ced0ca). With C_H, the switch and the follower's gate on the tank, the tank peaked near 415 MHz, and the gain from the port to HOLD at the carrier was 19.46 dB, against 27.8 dB to TANK while holding.

Runs: a study deck on copies of the extracted netlists (the load as schematic devices beside the extracted sampler, CT and LT swept), then nf on the extracted core at the three corners (`signoff sim`), and `make check` on the work tree.

| Study, typical, schematic load | Gain to HOLD, track | nf_track_db |
| --- | --- | --- |
| load held off, 90 nH, 1.245 pF | 19.25 dB | 26.70 dB |
| load, 90 nH, 1.10 pF | 26.88 dB | 19.35 dB |
| load, 120 nH, 0.72 pF | 28.94 dB | 18.23 dB |
| load, 150 nH, 0.507 pF | 30.00 dB | 18.01 dB |

The 90 nH tank with the load read 21.24 dB at fast in the study, too close to the limit for the crossings.

| Corner | nf_track_db | Hold-state estimate, short / long |
| --- | --- | --- |
| typical | 18.25 dB | 16.95 / 17.02 dB |
| slow | 17.57 dB | 16.48 / 16.49 dB |
| fast | 20.25 dB | 19.04 / 19.21 dB |

`make crossings-noise` gave 21.13 dB at ff, 1.08 V, 85 C, bcs passives.

Not kept: the stability row's clocked case read -19.85 dB at slow (limit -20 dB). The ring that C_H holds is given back to a tank of about 1 pF instead of 1.4 pF, so the late window grows with C_H over the tank's capacitance. LNA's own S11 also failed (-5.83 dB at slow) because its bench loaded TANK with the board's tank alone, which now sat far above the carrier; the bench now loads TANK with the sampler and the hold buffer (commit c129425).

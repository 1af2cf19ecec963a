# Hold-drive power at slow and fast, attempt 1: hold capacitor of 80 fF

Change: C_H from 100 to 80 fF in the drawn sampler (commit 8273584), with the nf and hdp benches given the new value.

Runs: hdp on the extracted core at the three corners and the crossings, and the landing check of that commit.

| Corner | APSEL = 0 | APSEL = 1 |
| --- | --- | --- |
| typical | +8.1% | -14.9% |
| slow | -17.9% | -8.6% |
| fast | -3.0% | -13.3% |

The long aperture read -18.4% at slow and 85 C, -18.3% at fast and 1.08 V and -18.6% at ff with wcs passives. The row was met everywhere, for 0.43 dB more noise figure (19.99 dB at slow) and a held error of up to 4.4 mV in the sampler's own row (limit 5 mV).

Not kept: the landing check stopped the aborted-wake deck at typical with a time step too small at node clk (3.96125 us), so the commit was reverted (9e0e011).

# Hold-drive power at slow and fast, attempt 3: a shorter long aperture

Change: as attempt 2, with the long-aperture capacitor XC1 at 1.07 by 1.07 um (about 1.7 fF), to keep the long aperture at slow under 0.65 ns.

Run: hdp at typical, slow and fast on a copy of the project (commit e8b8acf with this change), extracted core, 2026-12-25.

| Corner | APSEL = 0 | aperture | APSEL = 1 | aperture |
| --- | --- | --- | --- | --- |
| typical | +1.5% | 0.24 ns | +3.3% | 0.39 ns |
| slow | +6.9% | 0.48 ns | -22.9% | 0.78 ns |
| fast | -5.1% | 0.15 ns | -3.7% | 0.25 ns |

Not kept: slow with APSEL = 1 misses by 2.9 points. Over every run so far, apertures from 0.65 to 1.3 ns read 18 to 23% under the closed form at any corner, and the bias spreads the aperture 2.8 times from fast to slow, so no pair of apertures keeps all four cases out of that band. The mend is a bias whose current holds over the corners.

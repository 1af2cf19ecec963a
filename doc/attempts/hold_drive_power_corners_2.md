# Hold-drive power at slow and fast, attempt 2: both apertures halved

Change: in the aperture generator, which stays schematic, the starving mirrors XM13, XM17, XM21 (PMOS) and XM16, XM20, XM24 (NMOS) twice as wide, and the long-aperture capacitor XC1 at 2.4 by 2.4 um (8.6 fF).

Run: hdp at typical, slow and fast on a copy of the project (commit e8b8acf with this change), extracted core, 2026-12-25.

| Corner | APSEL = 0 | aperture | APSEL = 1 | aperture |
| --- | --- | --- | --- | --- |
| typical | +1.5% | 0.24 ns | -3.9% | 0.61 ns |
| slow | +6.9% | 0.48 ns | -20.6% | 1.18 ns |
| fast | -5.1% | 0.15 ns | +0.6% | 0.43 ns |

Not kept: slow with APSEL = 1 misses by 0.6 points, and the change moves both apertures away from the planned 0.5 and 1 ns.

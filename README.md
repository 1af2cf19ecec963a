# Bobtrak

Bobtrak is a 433.92 MHz subsampling receiver front end for wake-up radios, a hard macro on IHP SG13G2. The antenna drives an external L-match into a current-reuse LNA, which drives an external LC tank. A CMOS transmission gate samples the tank onto a cap_cmim hold capacitor for a short aperture once every 125 ns, and a PMOS source follower carries the held samples to IFOUT. Because 433.92 MHz is 54.24 times the 8 MHz sampling clock, the carrier aliases to the 1.92 MHz IF. A beta-multiplier bias feeds every block, and a sequencer in kit standard cells brings the macro out of power-down and raises READY.

```
 board                           bobtrak macro                                        board
 50 ohm - L-match - RFIN -> [5 pF] -> LNA -> [5 pF] -> TANK -> gate -> HOLD -> PMOS follower -> IFOUT - 1 pF
                                       ^                 |       ^       |           ^
                                     IB_LNA          90 nH || C  AP,APB  C_H 100 fF   IB_BUF
                                       |                        |                    |
                                       |                aperture generator <- CLK, APSEL
                                       |                        ^ IB_AP              |
                                       +---------- bias (beta multiplier) -----------+
                                                            ^ BIAS_EN
                                    CLK, PD -> sequencer -> BIAS_EN, READY
```

## Results

RESULTS_TABLE

## Ports

| Port | Direction | Domain | Description |
| --- | --- | --- | --- |
| RFIN | in | VDDA | LNA input, behind the external L-match |
| TANK | inout | VDDA | LNA output after the coupling capacitor, external tank, sampler input |
| CLK | in | VDDD | 8 MHz sampling clock, also the sequencer clock |
| APSEL | in | VDDA | aperture select, static (0 about 0.5 ns, 1 about 1 ns) |
| PD | in | VDDD | power-down, active high, the sequencer's only reset; its falling edge is the release |
| READY | out | VDDD | high once the IF is settled |
| IFOUT | out | VDDA | held IF samples into 1 pF |
| VDDA, VSSA | supply | | analog, 1.08 to 1.32 V |
| VDDD, VSSD | supply | | sequencer, follows VDDA |

PD must be held high until both supplies are valid. The sequencer has no power-on reset, so with PD low at power-up its flops start in any state and READY can rise before the bias has started.

## Using it

The project needs these tools on the path: `signoff` (the project's sign-off command), ngspice, Yosys with read_slang, tclsh and Python 3 with NumPy and pytest, and the IHP SG13G2 kit under `$PDK_ROOT`.

```
make          # synthesise the sequencer, then the front end receiving a -60 dBm tone at typical
make check    # unit tests, then signoff run on every configuration in signoff/
```

Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the list in signoff/pending, which `make check` prints.

## Layout of the project

| Folder | Contents |
| --- | --- |
| cells/ | one hand-written subcircuit a block, and frontend.spice and bobtrak.spice above them |
| rtl/ | the sequencer in SystemVerilog |
| benches/ | ngspice decks, one a figure group, and the board's lumped parts |
| measure/ | the hold-drive power measurement |
| scripts/ | sequencer synthesis and its SPICE netlist writer |
| signoff/ | the configuration, the copy of the locked limits, the pending list |
| tests/ | unit tests, their inputs in tests/cases/, and planted faults in tests/faults/ |
| doc/ | the design review table and the design notes |

.subckt bobtrak RFIN TANK CLK APSEL PD READY IFOUT VDDA VSSA VDDD VSSD
Xsequencer CLK PD BIAS_EN READY VDDD VSSD sequencer
Xfrontend RFIN TANK CLK APSEL BIAS_EN IFOUT VDDA VSSA frontend

* wire loads, estimated
CW1 BIAS_EN VSSD 20f
CW2 CLK VSSD 15f
.ends bobtrak

.subckt frontend RFIN TANK CLK APSEL EN IFOUT VDDA VSSA
Xcore RFIN TANK CLK APSEL EN IFOUT VDDA VDDA VSSA frontend_core
.ends frontend

* The LNA's supply has a pin of its own here, so a bench can read its branch.
.subckt frontend_core RFIN TANK CLK APSEL EN IFOUT VDDA VDDA_LNA VSSA
Xbias EN IB_LNA IB_BUF VDDA VSSA bias
Xlna RFIN TANK IB_LNA EN VDDA_LNA VSSA lna
Xaperture CLK APSEL EN AP APB VDDA VSSA aperture
Xsampler TANK HOLD AP APB VDDA VSSA sampler
Xholdbuf HOLD IFOUT IB_BUF VDDA VSSA holdbuf

* wire loads between blocks, estimated
CW1 IB_LNA VSSA 10f
CW2 IB_BUF VSSA 10f
CW4 AP VSSA 8f
CW5 APB VSSA 8f
CW6 HOLD VSSA 3f
CW7 TANK VSSA 15f
.ends frontend_core

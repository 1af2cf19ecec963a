Hold buffer gain at 1.92 MHz into 1 pF
.param fif=1.92e6

* supplies
VDDA VDDA 0 {vdd}
VSSA VSSA 0 0

* bias current from the beta multiplier's sink
IBUF IB_BUF VSSA 2u

* held sample at 0 V through 50 ohm
VHOLD SRC 0 DC 0 AC 1
RHOLD SRC HOLD 50

* device under test into the pin load
XDUT HOLD IFOUT IB_BUF VDDA VSSA holdbuf
CLOAD IFOUT 0 1p

.control
set num_threads=1
ac lin 1 1.92e6 1.92e6
let gain_db = db(mag(v(ifout) / v(hold)))
echo "gain_db = $&gain_db"
.endc
.end

Hold buffer gain at 1.92 MHz into 1 pF
.include ../cells/bias.spice
.param fif=1.92e6

* supplies
VDDA VDDA 0 {vdd}
VSSA VSSA 0 0

* bias with its other outputs into their consumers' mirror diodes
VEN ENS 0 {vddd}
REN ENS EN 1k
XBIAS EN IB_LNA IB_BUF VDDA VSSA bias
XLNADIODE IB_LNA IB_LNA VSSA VSSA sg13_lv_nmos w=2u l=0.7u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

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

mixer noise at the IF frequency with the LO held static, referred to the differential RF input
.param lo_peak = {sqrt(2 * r_ref * 1e-3 * pow(10, p_lo_dbm / 10))}
.csparam f_if = {abs(f_rf - f_lo)}

VDD VDD 0 {vdd}
IREF VDD IREF 100u
XDUT VDD 0 IREF RFP RFN LOP LON LOCM ITRIM IFP IFN mixer

* ideal balun
VIN IN 0 dc 0 ac 1
ERFP RFP 0 IN 0 0.5
ERFN RFN 0 IN 0 -0.5

* LO held at its peaks about LOCM
VLOP LOP LOCM {lo_peak / 2}
VLON LON LOCM {-lo_peak / 2}

CIFP IFP 0 {c_if}
CIFN IFN 0 {c_if}

.control
set num_threads=1
ac lin 1 $&f_if $&f_if
let gain = mag(v(IFP) - v(IFN))
noise v(IFP,IFN) VIN lin 1 $&f_if $&f_if 1
setplot noise1
let gain = ac1.gain
set filetype=ascii
write noise.raw
.endc
.end

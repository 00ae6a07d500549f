mixer conversion at f_rf and f_lo, with p_rf_dbm and p_lo_dbm referred to r_ref and c_if on each IF pin
.param rf_peak = {sqrt(2 * r_ref * 1e-3 * pow(10, p_rf_dbm / 10))}
.param lo_peak = {sqrt(2 * r_ref * 1e-3 * pow(10, p_lo_dbm / 10))}

VDD VDD 0 {vdd}
IREF VDD IREF 100u
XDUT VDD 0 IREF RFP RFN LOP LON LOCM ITRIM IFP IFN mixer

* ideal baluns
VRFP RFP 0 sin(0 {rf_peak / 2} {f_rf})
VRFN RFN 0 sin(0 {-rf_peak / 2} {f_rf})
ELOP LOP LOPA LOCM 0 1
VLOP LOPA 0 sin(0 {lo_peak / 2} {f_lo})
ELON LON LONA LOCM 0 1
VLON LONA 0 sin(0 {-lo_peak / 2} {f_lo})

CIFP IFP 0 {c_if}
CIFN IFN 0 {c_if}

* one thread for each run
.control
set num_threads=1
tran 1p 12n 0 2p
linearize
let vif = v(IFP) - v(IFN)
let vrf = v(RFP) - v(RFN)
let vlo = v(LOP) - v(LON)
let idd = -i(VDD)
wrdata conv.txt vif vrf vlo idd
.endc
.end

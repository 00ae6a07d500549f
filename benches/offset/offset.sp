mixer IF offset with the LO running and no RF
.param lo_peak = {sqrt(2 * r_ref * 1e-3 * pow(10, p_lo_dbm / 10))}

VDD VDD 0 {vdd}
IREF VDD IREF 100u
XDUT VDD 0 IREF RFP RFN LOP LON LOCM ITRIM IFP IFN mixer

* RF inputs held at ground through the ideal balun
VRFP RFP 0 0
VRFN RFN 0 0
ELOP LOP LOPA LOCM 0 1
VLOP LOPA 0 sin(0 {lo_peak / 2} {f_lo})
ELON LON LONA LOCM 0 1
VLON LONA 0 sin(0 {-lo_peak / 2} {f_lo})

CIFP IFP 0 {c_if}
CIFN IFN 0 {c_if}

* 4 ns of start-up, then 9 LO periods
.control
set num_threads=1
tran 1p 8n 0 2p
linearize
let vif = v(IFP) - v(IFN)
wrdata offset.txt vif
.endc
.end

mixer two-tone intermodulation, tones at f_rf and f_rf2 of p_tone_dbm each, then 5 dB lower
.param drop_db = 0
.param tone_peak = {sqrt(2 * r_ref * 1e-3 * pow(10, (p_tone_dbm - drop_db) / 10))}
.param lo_peak = {sqrt(2 * r_ref * 1e-3 * pow(10, p_lo_dbm / 10))}

VDD VDD 0 {vdd}
IREF VDD IREF 100u
XDUT VDD 0 IREF RFP RFN LOP LON LOCM ITRIM IFP IFN mixer

* ideal baluns
VRFP RFP RFPB sin(0 {tone_peak / 2} {f_rf})
VRFPB RFPB 0 sin(0 {tone_peak / 2} {f_rf2})
VRFN RFN RFNB sin(0 {-tone_peak / 2} {f_rf})
VRFNB RFNB 0 sin(0 {-tone_peak / 2} {f_rf2})
ELOP LOP LOPA LOCM 0 1
VLOP LOPA 0 sin(0 {lo_peak / 2} {f_lo})
ELON LON LONA LOCM 0 1
VLON LONA 0 sin(0 {-lo_peak / 2} {f_lo})

CIFP IFP 0 {c_if}
CIFN IFN 0 {c_if}

* the gate bias network settles with a time constant near 180 ns, and its drift spreads a skirt
* from each IF tone into the IM3 bins, so 300 ns of start-up come before the 100 ns window
.control
set num_threads=1
tran 1p 400n 300n 2p
linearize
let vif = v(IFP) - v(IFN)
let vrf = v(RFP) - v(RFN)
wrdata twotone.txt vif vrf
alterparam drop_db = 5
reset
tran 1p 400n 300n 2p
linearize
let vif = v(IFP) - v(IFN)
let vrf = v(RFP) - v(RFN)
wrdata twotone_low.txt vif vrf
.endc
.end

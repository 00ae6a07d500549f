* a divider of 1 kohm in series and 3 kohm across the outputs in place of the mixer
.subckt mixer VDD VSS IREF RFP RFN LOP LON LOCM ITRIM IFP IFN
R1 RFP IFP 1k
R2 IFP IFN 3k
VSHORT RFN IFN 0
RIREF IREF VSS 1k
RLOCM LOCM VSS 1k
.ends

* a lone 1 kohm resistor in place of the mixer, in series with the positive side
.subckt mixer VDD VSS IREF RFP RFN LOP LON LOCM ITRIM IFP IFN
R1 RFP IFP 1k
VSHORT RFN IFN 0
RIREF IREF VSS 1k
RLOCM LOCM VSS 1k
.ends

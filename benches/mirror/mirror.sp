mirror banks with every output held at the voltage of its net in the mixer's schematic
.include $ROOT/build/netlist/mixer.spice

VDD VDD 0 {vdd}

* the mixer at its operating point, LO held at LOCM and RF grounded, for the bias voltages
IREFM VDD IREFM 100u
XMIXER VDD 0 IREFM 0 0 LOCMM LOCMM LOCMM ITRIMM IFPM IFNM mixer

* nfet bank from 100 uA
IREF VDD IREF 100u
XNFET 0 IREF NVBP NVBB NVBC mirror_nfet
VNVBP NVBP HVBP 0
EVBP HVBP 0 xmixer.vbp 0 1
VNVBB NVBB HVBB 0
EVBB HVBB 0 xmixer.vbb 0 1
VNVBC NVBC HVBC 0
EVBC HVBC 0 xmixer.vbc 0 1

* pfet bank from its nominal 25 uA
IPREF PVBP 0 25u
XPFET VDD PVBP PVB PLOCM mirror_pfet
VPVB PVB HVB 0
EVB HVB 0 xmixer.vb 0 1
VPLOCM PLOCM HLOCM 0
ELOCM HLOCM 0 LOCMM 0 1

* one thread for each run
.control
set num_threads=1
op
let nfet_reference = 100u
let pfet_reference = 25u
let vbp = -i(VNVBP)
let vbb = -i(VNVBB)
let vbc = -i(VNVBC)
let vb = i(VPVB)
let locm = i(VPLOCM)
wrdata mirror.txt nfet_reference vbp vbb vbc pfet_reference vb locm
.endc
.end

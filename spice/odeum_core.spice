.subckt odeum_core VDDA VSS EN_CORE T0 T1 T2 T3 T4 T5 CLK_RAW BIAS_OK

* BIAS
xbias VDDA VSS EN_CORE PBIAS PCAS NBIAS NCAS BIAS_OK odeum_bias

* RAMPS AND STRING
xramp VDDA VSS EN_CORE PBIAS PCAS PH PHB IR VA VB VACT odeum_ramp
xtrim IR VSS T0 T1 T2 T3 T4 T5 VR VDDA odeum_trim

* LOOP AMPLIFIER
xota VR VACT VTH VDDA VSS EN_CORE BIAS_OK PBIAS PCAS NBIAS NCAS PH PHB odeum_ota

* COMPARATORS AND LATCH
xcompa VA VTH SET VDDA VSS EN_CORE PBIAS odeum_comp
xcompb VB VTH RESET VDDA VSS EN_CORE PBIAS odeum_comp
xlatch SET RESET EN_CORE BIAS_OK PH PHB CLK_RAW VDDA VSS odeum_latch

* WIRE LOADS
* Estimates for the routing between cells, about 0.1 fF/um of metal 2
cw_pbias PBIAS VSS 10f
cw_pcas PCAS VSS 8f
cw_ncas NCAS VSS 4f
cw_nbias NBIAS VSS 4f
cw_ir IR VSS 5f
cw_vr VR VSS 5f
cw_vact VACT VSS 6f
cw_va VA VSS 4f
cw_vb VB VSS 4f
cw_vth VTH VSS 8f
cw_set SET VSS 3f
cw_reset RESET VSS 3f
cw_ph PH VSS 6f
cw_phb PHB VSS 6f
cw_clk CLK_RAW VSS 10f
cw_bias_ok BIAS_OK VSS 10f
.ends odeum_core

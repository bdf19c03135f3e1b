.subckt odeum_wake VDDA VDDD VSS EN T0 T1 T2 T3 T4 T5 CLK_OUT READY
xcore VDDA VSS EN_CORE T0 T1 T2 T3 T4 T5 CLK_RAW BIAS_OK odeum_core
xseq CLK_RAW EN BIAS_OK READY CLK_OUT EN_CORE VDDD VSS odeum_seq
cw_en_core EN_CORE VSS 10f
.ends odeum_wake

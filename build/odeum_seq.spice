* odeum_seq on sky130_fd_sc_hd, written by scripts/seq_spice.tcl from build/odeum_seq.v
.subckt odeum_seq CLK_RAW EN BIAS_OK READY CLK_OUT EN_CORE VDDD VSS
X_16_ EN_SYNC VSS VSS VDDD VDDD _01_ sky130_fd_sc_hd__clkinv_1
X_17_ STOP READY_SET VSS VSS VDDD VDDD READY sky130_fd_sc_hd__nor2b_1
X_18_ GATE EN READY VSS VSS VDDD VDDD EN_CORE sky130_fd_sc_hd__or3_1
X_19_ EN_SYNC READY_SET VSS VSS VDDD VDDD _08_ sky130_fd_sc_hd__nand2_1
X_20_ COUNT_2_ COUNT_3_ EN_SYNC COUNT_1_ VSS VSS VDDD VDDD _09_ sky130_fd_sc_hd__nand4b_1
X_21_ COUNT_0_ _09_ _08_ VSS VSS VDDD VDDD _00_ sky130_fd_sc_hd__o21ai_0
X_22_ BIAS_OK READY VSS VSS VDDD VDDD _03_ sky130_fd_sc_hd__and2_0
X_23_ GATE CLK_RAW VSS VSS VDDD VDDD CLK_OUT sky130_fd_sc_hd__and2_0
X_24_ BIAS_OK CLK_RAW VSS VSS VDDD VDDD _02_ sky130_fd_sc_hd__nand2_1
X_25_ _01_ COUNT_0_ _09_ VSS VSS VDDD VDDD _04_ sky130_fd_sc_hd__o21ai_0
X_26_ COUNT_0_ COUNT_1_ COUNT_2_ VSS VSS VDDD VDDD _10_ sky130_fd_sc_hd__and3_1
X_27_ COUNT_0_ COUNT_1_ COUNT_2_ VSS VSS VDDD VDDD _11_ sky130_fd_sc_hd__nand3_1
X_28_ COUNT_0_ COUNT_1_ COUNT_2_ COUNT_3_ VSS VSS VDDD VDDD _12_ sky130_fd_sc_hd__a31oi_1
X_29_ COUNT_0_ COUNT_1_ COUNT_2_ COUNT_3_ VSS VSS VDDD VDDD _13_ sky130_fd_sc_hd__and4_1
X_30_ _01_ _12_ _13_ VSS VSS VDDD VDDD _05_ sky130_fd_sc_hd__nor3_1
X_31_ COUNT_3_ COUNT_1_ COUNT_0_ VSS VSS VDDD VDDD _14_ sky130_fd_sc_hd__and3b_1
X_32_ COUNT_2_ _14_ _11_ EN_SYNC VSS VSS VDDD VDDD _06_ sky130_fd_sc_hd__o211a_1
X_33_ COUNT_0_ COUNT_1_ VSS VSS VDDD VDDD _15_ sky130_fd_sc_hd__nor2_1
X_34_ _01_ _10_ _14_ _15_ VSS VSS VDDD VDDD _07_ sky130_fd_sc_hd__nor4_1
X_35_ CLK_RAW _04_ BIAS_OK VSS VSS VDDD VDDD COUNT_0_ sky130_fd_sc_hd__dfrtp_1
X_36_ CLK_RAW _07_ BIAS_OK VSS VSS VDDD VDDD COUNT_1_ sky130_fd_sc_hd__dfrtp_1
X_37_ CLK_RAW _06_ BIAS_OK VSS VSS VDDD VDDD COUNT_2_ sky130_fd_sc_hd__dfrtp_1
X_38_ CLK_RAW _05_ BIAS_OK VSS VSS VDDD VDDD COUNT_3_ sky130_fd_sc_hd__dfrtp_1
X_39_ CLK_RAW EN BIAS_OK VSS VSS VDDD VDDD EN_META sky130_fd_sc_hd__dfrtp_1
X_40_ CLK_RAW EN_META BIAS_OK VSS VSS VDDD VDDD EN_SYNC sky130_fd_sc_hd__dfrtp_1
X_41_ CLK_RAW _00_ BIAS_OK VSS VSS VDDD VDDD READY_SET sky130_fd_sc_hd__dfrtp_1
X_42_ CLK_RAW _01_ BIAS_OK VSS VSS VDDD VDDD STOP sky130_fd_sc_hd__dfrtn_1
X_43_ _03_ _02_ VSS VSS VDDD VDDD GATE sky130_fd_sc_hd__dlxtp_1
.ends odeum_seq

* written by tools/cal_table.tcl from ring_table.txt and K = 9.15; do not edit
.param target_cycles=118.033
.csparam target_cycles=118.033
.csparam threshold_0=126
.csparam threshold_1=126
.csparam threshold_2=124
.csparam threshold_3=123
.csparam threshold_4=122
.csparam threshold_5=122
.csparam threshold_6=121
.csparam threshold_7=121
.csparam threshold_8=120
.csparam threshold_9=120
.csparam threshold_10=120
.csparam threshold_11=119
.csparam threshold_12=119
.csparam threshold_13=119
.csparam threshold_14=119
.csparam threshold_15=119
.csparam threshold_16=119
.csparam threshold_17=119
.csparam threshold_18=119
.csparam threshold_19=118
.csparam threshold_20=118
.csparam threshold_21=118
.csparam threshold_22=118
.csparam threshold_23=118
.csparam threshold_24=118
.csparam threshold_25=118
.csparam threshold_26=118
.csparam threshold_27=118
.csparam threshold_28=118
.csparam threshold_29=118
.csparam threshold_30=118
.csparam threshold_31=118

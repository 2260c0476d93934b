* written by tools/cal_table.tcl from ring_table_typical.txt and K = 9.27; do not edit
.param target_cycles=116.505
.csparam target_cycles=116.505
.csparam threshold_0=121
.csparam threshold_1=121
.csparam threshold_2=122
.csparam threshold_3=121
.csparam threshold_4=120
.csparam threshold_5=120
.csparam threshold_6=119
.csparam threshold_7=119
.csparam threshold_8=118
.csparam threshold_9=118
.csparam threshold_10=118
.csparam threshold_11=118
.csparam threshold_12=117
.csparam threshold_13=117
.csparam threshold_14=117
.csparam threshold_15=117
.csparam threshold_16=117
.csparam threshold_17=117
.csparam threshold_18=117
.csparam threshold_19=117
.csparam threshold_20=117
.csparam threshold_21=117
.csparam threshold_22=117
.csparam threshold_23=117
.csparam threshold_24=117
.csparam threshold_25=117
.csparam threshold_26=117
.csparam threshold_27=116
.csparam threshold_28=116
.csparam threshold_29=116
.csparam threshold_30=116
.csparam threshold_31=116

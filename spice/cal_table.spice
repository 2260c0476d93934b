* written by tools/cal_table.tcl from rt.txt and K = 6.3; do not edit
.param target_cycles=171.429
.csparam target_cycles=171.429
.csparam threshold_0=176
.csparam threshold_1=176
.csparam threshold_2=176
.csparam threshold_3=175
.csparam threshold_4=175
.csparam threshold_5=175
.csparam threshold_6=175
.csparam threshold_7=175
.csparam threshold_8=174
.csparam threshold_9=174
.csparam threshold_10=174
.csparam threshold_11=174
.csparam threshold_12=174
.csparam threshold_13=174
.csparam threshold_14=174
.csparam threshold_15=174
.csparam threshold_16=173
.csparam threshold_17=173
.csparam threshold_18=173
.csparam threshold_19=173
.csparam threshold_20=173
.csparam threshold_21=173
.csparam threshold_22=173
.csparam threshold_23=173
.csparam threshold_24=173
.csparam threshold_25=173
.csparam threshold_26=173
.csparam threshold_27=173
.csparam threshold_28=173
.csparam threshold_29=173
.csparam threshold_30=173
.csparam threshold_31=173

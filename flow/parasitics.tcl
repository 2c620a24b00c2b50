# Wire parasitics and derate for every stage

source $::env(PLATFORM_DIR)/setRC.tcl

# apply the derate again, because the SDC that each stage writes drops it
set_timing_derate -early 0.95
set_timing_derate -late 1.05

* The cells of bench pwm
* cap_array, extracted by Magic
.subckt cap_array ramp vss
.ends
* comparator
.subckt comparator inp inn out
.ends

* tail_mirror bench: ratio error at an output Vds of 0.15 V and 0.6 V
* ============================================================================
* tail_mirror.sp              ratio error of the tail mirrors
* ============================================================================
* Each mirror takes its reference from an ideal source sized for a 2 mA
* output, with GATE tied to IREF as when EN is high. One instance holds its
* output at 0.15 V (the tail at ss_cold) and one at 0.6 V.

.param iout = 2m

vdd vdd 0 {vdd}

* ratio 8
ir8a vdd ref8a {iout / 8}
x8a ref8a ref8a out8a 0 tail_mirror_1x8
v8a out8a 0 0.15
ir8b vdd ref8b {iout / 8}
x8b ref8b ref8b out8b 0 tail_mirror_1x8
v8b out8b 0 0.6

* ratio 40
ir40a vdd ref40a {iout / 40}
x40a ref40a ref40a out40a 0 tail_mirror_1x40
v40a out40a 0 0.15
ir40b vdd ref40b {iout / 40}
x40b ref40b ref40b out40b 0 tail_mirror_1x40
v40b out40b 0 0.6

.control
op
let e8a = 100 * (-i(v8a) / 2m - 1)
let e8b = 100 * (-i(v8b) / 2m - 1)
let e40a = 100 * (-i(v40a) / 2m - 1)
let e40b = 100 * (-i(v40b) / 2m - 1)
echo err_x8_015_pct = $&e8a
echo err_x8_060_pct = $&e8b
echo err_x40_015_pct = $&e40a
echo err_x40_060_pct = $&e40b
let vg8 = v(ref8a)
let vg40 = v(ref40a)
echo vgs_x8_v = $&vg8
echo vgs_x40_v = $&vg40
.endc
.end

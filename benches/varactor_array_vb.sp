* varactor_array_vb bench: differential C and Q of the biased arrays at VTUNE of 0 V and 1.08 V
* ============================================================================
* varactor_array_vb.sp        capacitance and Q of the biased varactor arrays
* ============================================================================
* As benches/varactor_array.sp, with the bases biased from VB. Each array
* instance has its own varactor_bias_r1k5, all fed from one tail_mirror_1x40
* reference of 50 uA. VB is measured at the instance held at VTUNE = 0 V.

vdd vdd 0 {vdd}
vlo vtlo 0 0
vhi vthi 0 1.08
iref vdd nb 50u
xref nb nb 0 0 tail_mirror_1x40

x8lob nb vb8lo vdd 0 varactor_bias_r1k5
x8lo p8lo n8lo vtlo vb8lo 0 varactor_array_vb_n8
l8lop vdd p8lo 1
l8lon vdd n8lo 1
i8lo n8lo p8lo dc 0 ac 1
x8hib nb vb8hi vdd 0 varactor_bias_r1k5
x8hi p8hi n8hi vthi vb8hi 0 varactor_array_vb_n8
l8hip vdd p8hi 1
l8hin vdd n8hi 1
i8hi n8hi p8hi dc 0 ac 1

x16lob nb vb16lo vdd 0 varactor_bias_r1k5
x16lo p16lo n16lo vtlo vb16lo 0 varactor_array_vb_n16
l16lop vdd p16lo 1
l16lon vdd n16lo 1
i16lo n16lo p16lo dc 0 ac 1
x16hib nb vb16hi vdd 0 varactor_bias_r1k5
x16hi p16hi n16hi vthi vb16hi 0 varactor_array_vb_n16
l16hip vdd p16hi 1
l16hin vdd n16hi 1
i16hi n16hi p16hi dc 0 ac 1

x14lob nb vb14lo vdd 0 varactor_bias_r1k5
x14lo p14lo n14lo vtlo vb14lo 0 varactor_array_vb_n14
l14lop vdd p14lo 1
l14lon vdd n14lo 1
i14lo n14lo p14lo dc 0 ac 1
x14hib nb vb14hi vdd 0 varactor_bias_r1k5
x14hi p14hi n14hi vthi vb14hi 0 varactor_array_vb_n14
l14hip vdd p14hi 1
l14hin vdd n14hi 1
i14hi n14hi p14hi dc 0 ac 1

.control
op
let vb = v(vb8lo)
ac lin 1 2.44e9 2.44e9
let w = 2 * pi * 2.44e9
let y8lo = 1 / (v(p8lo) - v(n8lo))
let y8hi = 1 / (v(p8hi) - v(n8hi))
let y16lo = 1 / (v(p16lo) - v(n16lo))
let y16hi = 1 / (v(p16hi) - v(n16hi))
let c8lo = 1e15 * imag(y8lo) / w
let c8hi = 1e15 * imag(y8hi) / w
let c16lo = 1e15 * imag(y16lo) / w
let c16hi = 1e15 * imag(y16hi) / w
let d8 = 100 * (c8lo - c8hi) / c8lo
let d16 = 100 * (c16lo - c16hi) / c16lo
let y14lo = 1 / (v(p14lo) - v(n14lo))
let y14hi = 1 / (v(p14hi) - v(n14hi))
let c14lo = 1e15 * imag(y14lo) / w
let c14hi = 1e15 * imag(y14hi) / w
let d14 = 100 * (c14lo - c14hi) / c14lo
let q14lo = imag(y14lo) / real(y14lo)
let q14hi = imag(y14hi) / real(y14hi)
let q8lo = imag(y8lo) / real(y8lo)
let q8hi = imag(y8hi) / real(y8hi)
let q16lo = imag(y16lo) / real(y16lo)
let q16hi = imag(y16hi) / real(y16hi)
echo vb_v = $&op1.vb
echo c_vt0_n8_ff = $&c8lo
echo c_vt108_n8_ff = $&c8hi
echo change_n8_pct = $&d8
echo q_vt0_n8 = $&q8lo
echo q_vt108_n8 = $&q8hi
echo c_vt0_n16_ff = $&c16lo
echo c_vt108_n16_ff = $&c16hi
echo change_n16_pct = $&d16
echo q_vt0_n16 = $&q16lo
echo q_vt108_n16 = $&q16hi
echo c_vt0_n14_ff = $&c14lo
echo c_vt108_n14_ff = $&c14hi
echo change_n14_pct = $&d14
echo q_vt0_n14 = $&q14lo
echo q_vt108_n14 = $&q14hi
.endc
.end

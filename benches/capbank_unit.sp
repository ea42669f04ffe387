* capbank_unit bench: differential Con, Coff and Q at 2.44 GHz
* ============================================================================
* capbank_unit.sp             on and off capacitance of the bank units
* ============================================================================
* P and N sit at VDD through 1 H chokes, as the tank nodes do through the
* spiral's centre tap. A 1 A AC current between them gives Z = V(P) - V(N).

.param freq = 2.44e9

vdd vdd 0 {vdd}
vss vss 0 0

* 200 fF units, bit on and bit off
x2on p2on n2on vdd vss vss capbank_unit_c200
l2onp vdd p2on 1
l2onn vdd n2on 1
i2on n2on p2on dc 0 ac 1
x2off p2off n2off vss vdd vss capbank_unit_c200
l2offp vdd p2off 1
l2offn vdd n2off 1
i2off n2off p2off dc 0 ac 1

* 400 fF units
x4on p4on n4on vdd vss vss capbank_unit_c400
l4onp vdd p4on 1
l4onn vdd n4on 1
i4on n4on p4on dc 0 ac 1
x4off p4off n4off vss vdd vss capbank_unit_c400
l4offp vdd p4off 1
l4offn vdd n4off 1
i4off n4off p4off dc 0 ac 1

.control
ac lin 1 2.44e9 2.44e9
let w = 2 * pi * 2.44e9
let y2on = 1 / (v(p2on) - v(n2on))
let y2off = 1 / (v(p2off) - v(n2off))
let y4on = 1 / (v(p4on) - v(n4on))
let y4off = 1 / (v(p4off) - v(n4off))
let con2 = 1e15 * imag(y2on) / w
let coff2 = 1e15 * imag(y2off) / w
let qon2 = imag(y2on) / real(y2on)
let qoff2 = imag(y2off) / real(y2off)
let con4 = 1e15 * imag(y4on) / w
let coff4 = 1e15 * imag(y4off) / w
let qon4 = imag(y4on) / real(y4on)
let qoff4 = imag(y4off) / real(y4off)
let ratio2 = con2 / coff2
let ratio4 = con4 / coff4
echo con_c200_ff = $&con2
echo coff_c200_ff = $&coff2
echo ratio_c200 = $&ratio2
echo q_on_c200 = $&qon2
echo q_off_c200 = $&qoff2
echo con_c400_ff = $&con4
echo coff_c400_ff = $&coff4
echo ratio_c400 = $&ratio4
echo q_on_c400 = $&qon4
echo q_off_c400 = $&qoff4
.endc
.end

* vco idd bench: supply current at each band code, EN high, 1.2 V
* ============================================================================
* vco_idd.sp                  supply current of the VCO at rest
* ============================================================================
* An operating point at each of the eight codes with EN high. The supply
* current holds the tail, the reference current drawn from the same supply
* and the VB branch. The row sets the supply to 1.2 V. Last, one operating
* point with EN low at code 0 (idd_off_ma): the tail is off, while IBIAS
* keeps its path through the reference diode and the VB branch stays on.

.param ibias = 250u
.param b0 = 0
.param b1 = 0
.param b2 = 0
.param en = 1

vdd vdd 0 {vdd}
ib vdd ibias {ibias}
ven en 0 {en * vdd}
vtune vtune 0 {(vtune_lo + vtune_hi) / 2}
vb0 b0 0 {b0 * vdd}
vb1 b1 0 {b1 * vdd}
vb2 b2 0 {b2 * vdd}
xvco vdd 0 outp outn vtune b0 b1 b2 en ibias vco
cp outp 0 {cload_f}
cn outn 0 {cload_f}

.control
alterparam b0 = 0
alterparam b1 = 0
alterparam b2 = 0
reset
op
let idd = -i(vdd) * 1e3
echo idd_ma = $&idd
alterparam b0 = 1
alterparam b1 = 0
alterparam b2 = 0
reset
op
let idd = -i(vdd) * 1e3
echo idd_ma = $&idd
alterparam b0 = 0
alterparam b1 = 1
alterparam b2 = 0
reset
op
let idd = -i(vdd) * 1e3
echo idd_ma = $&idd
alterparam b0 = 1
alterparam b1 = 1
alterparam b2 = 0
reset
op
let idd = -i(vdd) * 1e3
echo idd_ma = $&idd
alterparam b0 = 0
alterparam b1 = 0
alterparam b2 = 1
reset
op
let idd = -i(vdd) * 1e3
echo idd_ma = $&idd
alterparam b0 = 1
alterparam b1 = 0
alterparam b2 = 1
reset
op
let idd = -i(vdd) * 1e3
echo idd_ma = $&idd
alterparam b0 = 0
alterparam b1 = 1
alterparam b2 = 1
reset
op
let idd = -i(vdd) * 1e3
echo idd_ma = $&idd
alterparam b0 = 1
alterparam b1 = 1
alterparam b2 = 1
reset
op
let idd = -i(vdd) * 1e3
echo idd_ma = $&idd
alterparam b0 = 0
alterparam b1 = 0
alterparam b2 = 0
alterparam en = 0
reset
op
let idd_off = -i(vdd) * 1e3
echo idd_off_ma = $&idd_off
.endc
.end

* hbt_pair bench: collector current split and gm at the design current
* ============================================================================
* hbt_pair.sp                 DC split and small-signal gm of the HBT pairs
* ============================================================================
* Each pair is biased as in the VCO: collectors to VDD through large
* inductors, emitters on an ideal 2 mA tail. The cross-coupled pair shows a
* differential admittance of -gm/2 (gm of one device), read by AC at 10 MHz
* where the 1 H chokes are open, and its capacitance at 2.44 GHz.

.param itail = 2m

vdd vdd 0 {vdd}

* Nx = 4
x4 cp4 cn4 tail4 0 hbt_pair_nx4
l4p vdd cp4 1
l4n vdd cn4 1
i4 tail4 0 {itail}
i4ac cn4 cp4 dc 0 ac 1

* Nx = 8
x8 cp8 cn8 tail8 0 hbt_pair_nx8
l8p vdd cp8 1
l8n vdd cn8 1
i8 tail8 0 {itail}
i8ac cn8 cp8 dc 0 ac 1

.control
op
let split4 = 200 * (i(l4p) - i(l4n)) / (i(l4p) + i(l4n))
let split8 = 200 * (i(l8p) - i(l8n)) / (i(l8p) + i(l8n))
echo split_nx4_pct = $&split4
echo split_nx8_pct = $&split8
let ic4 = 500 * (i(l4p) + i(l4n))
let ic8 = 500 * (i(l8p) + i(l8n))
echo ic_nx4_ma = $&ic4
echo ic_nx8_ma = $&ic8

ac lin 1 10meg 10meg
let gm4 = -2000 * real(1 / (v(cp4) - v(cn4)))
let gm8 = -2000 * real(1 / (v(cp8) - v(cn8)))
echo gm_nx4_ms = $&gm4
echo gm_nx8_ms = $&gm8

* differential capacitance that the pair adds to the tank
ac lin 1 2.44e9 2.44e9
let c4 = 1e15 * imag(1 / (v(cp4) - v(cn4))) / (2 * pi * 2.44e9)
let c8 = 1e15 * imag(1 / (v(cp8) - v(cn8))) / (2 * pi * 2.44e9)
echo c_nx4_ff = $&c4
echo c_nx8_ff = $&c8
.endc
.end

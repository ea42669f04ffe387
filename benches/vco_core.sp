* vco core bench: start-up, swing and peak Vce after EN, codes 0 and 7
* ============================================================================
* vco_core.sp                 start-up, swing and Vce of the VCO core
* ============================================================================
* EN steps at 5 ns with VTUNE at mid window, once at code 0 and once at
* code 7, 60 ns each at a 2 ps step. A short differential current kick at the
* step breaks the tank's symmetry. Each run writes its waveforms for
* benches/vco_core_post.py: the tank nodes (the pair's collectors) and the
* pair's common emitter.

.param ibias = 250u
.param b0 = 0
.param b1 = 0
.param b2 = 0

vdd vdd 0 {vdd}
ib vdd ibias {ibias}
ven en 0 pulse(0 {vdd} 5n 100p 100p 1 2)
vtune vtune 0 {(vtune_lo + vtune_hi) / 2}
vb0 b0 0 {b0 * vdd}
vb1 b1 0 {b1 * vdd}
vb2 b2 0 {b2 * vdd}
xvco vdd 0 outp outn vtune b0 b1 b2 en ibias vco
cp outp 0 {cload_f}
cn outn 0 {cload_f}
ikick outn outp pulse(0 100u 5n 50p 50p 100p 1 2)

.control
set wr_singlescale=false
set wr_vecnames=false
tran 2p 60n
wrdata core_0.txt v(outp) v(outn) v(outp) v(outn) v(xvco.xcore.tail)
alterparam b0 = 1
alterparam b1 = 1
alterparam b2 = 1
reset
tran 2p 60n
wrdata core_7.txt v(outp) v(outn) v(outp) v(outn) v(xvco.xcore.tail)
.endc
.end

* test case: an npn13G2 model whose emitter resistance is not in the kit's form
.subckt npn13G2 c b e bn
.param Nx=1
Qnpn13G2 c b e s1 t npn13G2_NX_vbic m=1
.model npn13G2_NX_vbic npn
+ nf = 1.018
+ re = 7.13
.ends npn13G2

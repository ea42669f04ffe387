* test case: a subcircuit that is never closed
.subckt broken A B
xm1 A B B B sg13_lv_nmos w=1u l=1u ng=1 m=1

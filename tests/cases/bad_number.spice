* test case: a width that is not a number
.subckt broken A B
xm1 A B B B sg13_lv_nmos w=one l=1u ng=1 m=1
.ends

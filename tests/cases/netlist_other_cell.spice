* no subcircuit of the cell
.subckt other D G S B
XM1 D G S B sg13_lv_nmos w=3u l=0.13u ng=3
.ends other

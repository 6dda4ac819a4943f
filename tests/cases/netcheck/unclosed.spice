* A cell whose subcircuit is never closed
.subckt open A B
XN1 A B A A sg13_hv_nmos w=1u l=1u ng=1

* fixture with a supplied cell and a level above it
.subckt comparator_core a b
R1 a b 1k
.ends
.subckt comparator a b
x1 a b comparator_core
.ends
.model sar_control d_cosim(simulation="$ROOT/build/cosim/sar_cosim.so")

* stand-in converter for the power measurement cases: DONE, and a comparator that draws 100 uA through its fifth pin

vdone done 0 pwl(0 0 20n 0 20.1n 1.8 28n 1.8 28.1n 0
+ 120n 0 120.1n 1.8 128n 1.8 128.1n 0
+ 220n 0 220.1n 1.8 228n 1.8 228.1n 0
+ 320n 0 320.1n 1.8 328n 1.8 328.1n 0
+ 420n 0 420.1n 1.8 428n 1.8 428.1n 0)

.subckt comparator_stand_in clkc inp inn dec vdd vss
rload vdd vss 18k
.ends

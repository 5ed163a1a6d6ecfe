units bench: capacitance of each bottom-plate group of both arrays, for the converter model

* includes
.include $ROOT/cells/cdac.spice

* parameters
* bottom-plate step, one group at a time, side P groups 6 to 0 then side N
.param vstep={vref}
.param tfirst=5n
.param tgap=10n
* A 100 ps edge at the 20 ps step read group 6 half a percent heavy, so the edge is slow. The top
* plates are held, so its rate changes nothing else.
.param tedge=1n
.func tstep(k) {tfirst + k*tgap}

* top plates held at the input common mode, their sources take the charge
VTOPP topp 0 {vref/2}
VTOPN topn 0 {vref/2}

* bottom-plate steps
VBP6 bp6 0 pwl(0 0 {tstep(0)} 0 {tstep(0)+tedge} {vstep})
VBP5 bp5 0 pwl(0 0 {tstep(1)} 0 {tstep(1)+tedge} {vstep})
VBP4 bp4 0 pwl(0 0 {tstep(2)} 0 {tstep(2)+tedge} {vstep})
VBP3 bp3 0 pwl(0 0 {tstep(3)} 0 {tstep(3)+tedge} {vstep})
VBP2 bp2 0 pwl(0 0 {tstep(4)} 0 {tstep(4)+tedge} {vstep})
VBP1 bp1 0 pwl(0 0 {tstep(5)} 0 {tstep(5)+tedge} {vstep})
VBP0 bp0 0 pwl(0 0 {tstep(6)} 0 {tstep(6)+tedge} {vstep})
VBN6 bn6 0 pwl(0 0 {tstep(7)} 0 {tstep(7)+tedge} {vstep})
VBN5 bn5 0 pwl(0 0 {tstep(8)} 0 {tstep(8)+tedge} {vstep})
VBN4 bn4 0 pwl(0 0 {tstep(9)} 0 {tstep(9)+tedge} {vstep})
VBN3 bn3 0 pwl(0 0 {tstep(10)} 0 {tstep(10)+tedge} {vstep})
VBN2 bn2 0 pwl(0 0 {tstep(11)} 0 {tstep(11)+tedge} {vstep})
VBN1 bn1 0 pwl(0 0 {tstep(12)} 0 {tstep(12)+tedge} {vstep})
VBN0 bn0 0 pwl(0 0 {tstep(13)} 0 {tstep(13)+tedge} {vstep})

* arrays under test
XP topp bp6 bp5 bp4 bp3 bp2 bp1 bp0 cdac
XN topn bn6 bn5 bn4 bn3 bn2 bn1 bn0 cdac

* saved nodes
.save i(vtopp) i(vtopn)

* control
.control
set num_threads=1
tran 20p 150n
.endc

.include $ROOT/benches/measure/units.ctl
.end

units case: one N group tied to ground, so its step moves no charge

* expect_absent group_p_ff
* expect_absent group_n_ff
* expect_said 1 group steps moved no charge

* parameters
.param vref=1.2
.param vstep={vref}
.param tfirst=5n
.param tgap=10n
.param tedge=100p
.func tstep(k) {tfirst + k*tgap}

* top plates held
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

* stand-in arrays, plain capacitors with a 2 fF wire to ground
.subckt array top b6 b5 b4 b3 b2 b1 b0 c6=1f c5=1f c4=1f c3=1f c2=1f c1=1f c0=1f
C6 top b6 {c6}
C5 top b5 {c5}
C4 top b4 {c4}
C3 top b3 {c3}
C2 top b2 {c2}
C1 top b1 {c1}
C0 top b0 {c0}
CWIRE top 0 2f
.ends
XP topp bp6 bp5 bp4 bp3 bp2 bp1 bp0 array c6=640f c5=320f c4=160f c3=80f c2=40f c1=20f c0=10f
XN topn bn6 bn5 bn4 0 bn2 bn1 bn0 array c6=600f c5=310f c4=150f c3=75f c2=38f c1=19f c0=9f

* saved nodes
.save i(vtopp) i(vtopn)

.control
set num_threads=1
tran 20p 150n
.endc

.include ../../benches/measure/units.ctl
.end

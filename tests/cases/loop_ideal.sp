* Ideal loop with a known return ratio
.param gm=1m ro=100k rin=100k co=1p rf=1k cf=1.59155p
.param vac=1 iac=0

* Loop output: inverting transconductor into ro, co
G1 a 0 c 0 {gm}
Ro a 0 {ro}
Co a 0 {co}

* Probe between a and b
Vi b a dc 0 ac {vac}
Ii 0 a dc 0 ac {iac}

* Loop input: load, buffer and one pole
Rin b 0 {rin}
E1 c0 0 b 0 1
Rf c0 c {rf}
Cf c 0 {cf}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 1k 10g
let va = v(a)
let vb = v(b)
wrdata loop_ref_ideal_v.txt va vb
alterparam vac=0
alterparam iac=1
reset
ac dec 40 1k 10g
let ib = -i(vi)
let ia = 1 - ib
wrdata loop_ref_ideal_i.txt ia ib
.endc
.end

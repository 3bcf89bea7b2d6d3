* Edges with known crossings for the raw reader tests
* The raw tests run it with ngspice -b in a tmp folder. Every corner of
* the pwl sources is a time point, so each crossing is exact between
* samples. One transient run is written binary, ASCII and as the first of
* two plots. An operating point is written ahead of the first transient,
* and an AC run gives a complex plot.

va a 0 pwl(0 0 100p 0 200p 1.2 400p 1.2 450p 0) ac 1
vb b 0 pwl(0 0 100p 0 200p 0.6 300p 1.2 500p 1.2 600p 0.6 650p 0)
ra a 0 1k

.control
set num_threads=1
tran 5p 700p
write edges.raw v(a) v(b) i(va)
write edges_two.raw v(a) v(b) i(va)
set filetype=ascii
write edges_ascii.raw v(a) v(b) i(va)
set filetype=binary
tran 10p 700p
set appendwrite
write edges_two.raw v(a) v(b)
unset appendwrite
op
write edges_op.raw v(a) v(b)
setplot tran1
set appendwrite
write edges_op.raw v(a) v(b) i(va)
unset appendwrite
ac lin 3 1k 1meg
write edges_ac.raw v(a)
.endc
.end

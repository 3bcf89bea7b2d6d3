* Ideal arc deck for the measurement tests
* The raw tests run it with ngspice -b in a tmp folder. Input a rises and input b
* falls (0 to 100 % in 50 ps), each charging 2 fF. Every output is a pwl source,
* so every delay and slew is known exactly from the deck.

vin a 0 pwl(0 0 100p 0 150p 1.2)
vinf b 0 pwl(0 1.2 100p 1.2 150p 0)
c0 a 0 2f
c1 b 0 2f

* Load 0: output falls 40 ps after a rises, rises 55 ps after b falls
vy0 y0 0 pwl(0 1.2 145p 1.2 185p 0)
vz0 z0 0 pwl(0 0 150p 0 210p 1.2)

* Load 1: output falls 5 ps before a rises, rises 90 ps after b falls
vy1 y1 0 pwl(0 1.2 110p 1.2 130p 0)
vz1 z1 0 pwl(0 0 165p 0 265p 1.2)

.control
set num_threads=1
tran 5p 500p
write arc.raw v(a) v(b) v(y0) v(y1) v(z0) v(z1) i(vin)
.endc
.end

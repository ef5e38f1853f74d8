* Lumped inductor with Q 10
* The kit has no inductor model: an ideal L with the series R that gives Q = 10 at 1575.42 MHz.
.subckt ind_q10 A B l=1n
L1 A M {l}
R1 M B {2*3.14159265*1575.42e6*l/10}
.ends ind_q10

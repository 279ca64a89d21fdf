.subckt phase_vco vctl rst out vdd vss f0=800e6 v0=0.9 k1=1.5e9 k2=0 n=16 slew=70
* oscillator and divider as one integrator of the divided phase, in cycles, held while
* rst is high; f = f0 + k1 (vctl - v0) + k2 (vctl - v0)^2
* the phase node has no dc path, so the deck sets its start with .ic
bphase vss phi i = ({f0} + {k1} * (v(vctl, vss) - {v0}) + {k2} * (v(vctl, vss) - {v0})^2) / {n} * max(0, min(1, 1 - v(rst, vss) / v(vdd, vss)))
cphase phi vss 1
* one rising edge at each whole cycle of phi, 10-90 % in 0.35 / (slew f / n)
bedge edge vss v = v(vdd, vss) / 2 * (1 + tanh({slew} * sin(6.283185307179586 * v(phi, vss))))
* out follows the edge through 10 ps into 1 pF, whose charge makes the time step
* control resolve each edge; an ideal source alone lets a step jump across it
bout vss out i = 0.1 * (v(edge, vss) - v(out, vss))
cout out vss 1p
.ends phase_vco

* Oscillator and dividers in the phase domain, for the settling run.
* The ring and its dividers are replaced by the phase they accumulate:
*   C dphi/dt = C f(t)/N, phi in cycles of fdiv on C = 1 nF (currents near 0.1 A,
*   which keep the solver's tolerances in reach),
* with the oscillator's frequency f given by the caller as a voltage on port
* fghz (GHz). fdiv is a CMOS edge at each whole cycle of phi, with the rise time
* trise of the real divider's output (a tanh of the phase's sine: an edge lasts
* about 1/(kedge 2 pi fdiv)). The caller fits fghz to the transistor ring at
* the corner in use; nothing here is a guess of the ring. The phase holds
* while port run is low (a held divider) and integrates once it is high;
* it starts at phi0 cycles (phi itself starts at zero, so that the operating
* point needs no initial condition).
* Port kick adds to the phase at 1e9 cycles/s per volt (a phase step for benches).
.subckt ring_div_phase fghz fdiv vddl vss run kick nmod=32 phi0=0 kedge=30
Bphi vss phi i='v(fghz)/nmod*u(v(run)-0.5)+v(kick)'
Cphi phi vss 1n
Rphi phi vss 1e18
Bdiv fdiv vss v='v(vddl)*0.5*(1+tanh(kedge*sin(2*3.14159265358979*(v(phi)+phi0))))'
.ends ring_div_phase

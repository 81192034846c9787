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
* Port shift delays fdiv by v(shift) cycles of fdiv (a phase step for benches). It
* acts on the output's phase, not through the integrator: phi's tolerance scales
* with phi itself, hundreds of volts late in a run, so an integrated step's area
* went unchecked and followed the time steps (a 500 ps step came out 66 to 84 ps
* apart at trtol 5 and 7 against 3).
.subckt ring_div_phase fghz fdiv vddl vss run shift nmod=32 phi0=0 kedge=30
Bphi vss phi i='v(fghz)/nmod*u(v(run)-0.5)'
Cphi phi vss 1n
Rphi phi vss 1e18
Bdiv fdiv vss v='v(vddl)*0.5*(1+tanh(kedge*sin(2*3.14159265358979*(v(phi)+phi0-v(shift)))))'
.ends ring_div_phase

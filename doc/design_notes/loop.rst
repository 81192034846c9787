The loop
--------

The loop was closed first on behavioural blocks (benches/loop_behavioural.sp:
XSPICE flip-flops for the detector and the phase generator, an ideal pump and
switches, an ideal filter, the oscillator in the phase domain). At 48 uA and
13.3 MHz/V it settles from a 1 ns late edge with the error at edges 1, 2, 5, 10,
20 and 50 of 981, 938, 753, 418, -11 and -164 ps; model/loop.py's exact
discrete form gives 980, 937, 750, 414, -11 and -162 ps for the same loop, and
fc 1.35 MHz, PM 60.6 deg, closed-loop bandwidth 2.11 MHz. The behavioural
loop's residual offset, -8.8 ps over its last 30 cycles, comes from the
XSPICE bridges' thresholds, not from the loop.

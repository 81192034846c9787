Logic
=====

Design notes for ``rtl/`` (the sequencer, the feedback counter and its crossing, the register
block) and its benches ``benches/logic/`` and ``benches/cosim/``. Runs are RTL in Icarus 13,
Verilator 5.046 lint and Yosys 0.69 synthesis, with the real-number model where named.

Failures on the way
-------------------
Lint error on the fdiv reset synchroniser (``verilator --lint-only -Wall``)
  The two synchroniser stages were one 2-bit vector, and its second bit was the counter's
  asynchronous reset, so Verilator saw one signal flopped both synchronously and
  asynchronously (SYNCASYNCNET). Fix: two separate flip-flops, the second alone driving the
  reset. The reference-domain synchroniser was split the same way.

Icarus refused ``inside`` (iverilog -g2012)
  Icarus 13 does not support set membership. Fix: plain comparisons in the sequencer.

Icarus warning on the Gray decoder (iverilog -g2012)
  A loop in which each binary bit used the bit above it made Icarus sensitise the process to
  the whole vector, with a warning. Fix: each bit is the XOR reduction of the Gray code
  shifted down.

1232 generic cells in the first synthesis (yosys, ``synth -top euclase_logic``)
  Two distance units for the nearest-band choice and fifteen constant comparators for the
  trim code. Fix: one distance unit on the window count (distances are stored instead of
  counts), and a trim search over the codes from 15 down, one a cycle, against one
  comparator. The window's result became combinational. Now 1201 generic cells, 1159 cells
  of the kit's typical library. This is still above the few hundred cells expected of such a
  block. The 183 flip-flops are the larger part of the area, and most of them are the four
  11-bit stages of the count and its crossing and the stored counts of the search and trim.

Register writes lost after reset (bench_tb, every case stuck in idle)
  The bench wrote its first register one reference cycle after ``rst_n`` rose, while the
  internal synchroniser still held the registers in reset, so enable was never set. The logic
  was right and the bench was not. Fix: the bench waits four reference edges. The rule that
  writes are taken from the third rising edge after ``rst_n`` rises is in the logic's
  reference manual.

Wrong expectation at 300 MHz (count_tb, count_300mhz)
  With every band too fast, bands 0 and 1 counted 384 and 383, so the nearer-count rule kept
  band 1, the trim moved it to band 0, and calibration took ten windows instead of eight.
  The logic behaved as specified. Fix: the bench asks for eight windows or more.

S3 sweep too coarse to see a rising-edge crossing (bench_tb, s3_skew)
  With the crossing moved to the rising edge (the planted fault), the first sweep (skew 0 to
  4 ns in five steps) gave a single failure, at 0 ns. Fix: the sweep measures where the
  feedback edge sits against the reference and moves the logic's clock across it in 2 ps
  steps before the coarse points. The fault now gives four failures.

Measures in the cosimulation demo (demo.sp, ngspice 45)
  ``{vddl/2}`` is not substituted inside ``.control``, and ``>`` there is an output
  redirect. Fix: ``.csparam vddl`` makes the supply a vector of the control section, and the
  comparison uses ``gt``.

Not run
-------
The logic has not been through the OpenROAD flow here, so its timing at 350 MHz on
``fdiv`` (an 11-bit increment and its Gray code in one cycle) is not known. The cosimulation
wrapper was run only in the demo deck with ideal clocks, not in a transistor loop.

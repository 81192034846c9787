Logic
=====

The logic runs the synthesizer from power-up to lock and keeps it there. It holds a register
block, a sequencer for start-up, band search, pump trim, acquisition and standby, a counter of
feedback edges clocked by ``fdiv``, and the window that reads that counter in the reference
domain. It is synthesisable SystemVerilog in ``rtl/`` (top ``euclase_logic``), one module a file,
and runs from the 1.2 V supply on standard cells.

================================ ==========================================================
file                             contents
================================ ==========================================================
``rtl/euclase_logic.sv``         top: reset synchroniser, register block, read multiplexer
``rtl/euclase_sequencer.sv``     sequencer, pump trim rule, output timing
``rtl/euclase_window.sv``        count window over a given number of reference cycles
``rtl/euclase_fdiv_count.sv``    Gray counter on ``fdiv`` and its crossing into ``ref``
================================ ==========================================================

Ports
-----

============== === ===== ===================================================================
port           dir width function
============== === ===== ===================================================================
``ref``        in  1     buffered 100 MHz reference from the pfd, the main clock
``fdiv``       in  1     divided feedback from tspc_div, 0 to about 350 MHz, asynchronous
``late``       in  1     pfd's late flag, sampled on the rising ``ref`` edge
``rst_n``      in  1     asynchronous reset, active low
``reg_we``     in  1     register write enable, taken on the rising ``ref`` edge
``reg_addr``   in  3     register address
``reg_wdata``  in  8     write data
``reg_rdata``  out 8     read data, combinational from ``reg_addr``
``band``       out 5     ring band b4..b0, band 0 lowest
``trim``       out 4     pump trim t3..t0
``msel``       out 3     M - 4 for tspc_div
``div_hold``   out 1     holds tspc_div
``pfd_rst``    out 1     holds the detector in reset
``mode``       out 2     m1 m0: 00 preset, 01 transparent, 10 ping-pong, 11 standby
``preset_sel`` out 2     ps1 ps0: 00 vlo, 01 vmid, 10 vhi
``sb``         out 1     standby to the bias
``lock``       out 1     locked
``cal_done``   out 1     codes settled by calibration or taken from the registers
``cal_fail``   out 1     calibration or acquisition failed, never together with ``lock``
``lol``        out 1     sticky loss of lock
============== === ===== ===================================================================

``ref`` is a reserved word of SystemVerilog, so the port is declared as the escaped identifier
``\ref`` and connected as ``.\ref (net)``, with a space before the parenthesis.

Registers
---------

==== ======= ===== ===========================================================================
addr name    reset bits
==== ======= ===== ===========================================================================
0    control 0x00  0 enable, 1 standby, 2 auto_recal, 3 band_override, 4 trim_override,
                   5 skip_cal
1    m       8     M, 4 to 8. Other values are ignored and the register keeps its value.
2    band    16    reads the band in use. A write is used when band_override or skip_cal.
3    trim    7     reads the trim in use. A write is used when trim_override or skip_cal.
4    status  0x00  0 lock, 1 cal_done, 2 cal_fail, 3 lol (write 1 to clear)
5-7  none    0x00  read as zero
==== ======= ===== ===========================================================================

The reset is released inside on the second rising ``ref`` edge after ``rst_n`` rises. Writes
are taken from the third rising edge on, and a write before that is lost. A write to ``m``
takes effect at the next calibration. A write of a new value while the loop is running
re-runs the band search, the trim and the acquisition, and a write of the value already held
does nothing.

Clocks and the crossing
-----------------------
All registers except the feedback counter run on ``ref``. The counter is an 11-bit binary
counter clocked by ``fdiv`` with a Gray-coded copy in flip-flops. Its reset is asserted
asynchronously by ``rst_n`` and released through two ``fdiv`` flip-flops, so a stopped
divider leaves it at zero. The Gray copy crosses into the reference domain through two
flip-flops clocked on the falling ``ref`` edge, and is turned back into binary there.

A count window subtracts the value seen at its start from the value seen at its end. Windows
of the lock test follow one another without a gap. Because the crossing samples on the
falling edge, a window opens and closes half a reference period away from the rising edges at
which a locked ``fdiv`` arrives, so an edge that coincides with the reference is never counted
in two windows or in none. Each window is exact to one count, since only one Gray bit can be
in transition at the sampling edge. At 350 MHz a 256-cycle window holds 896 edges, within the
counter's 2048.

For the flow, ``ref`` and ``fdiv`` are asynchronous clocks. The two Gray flip-flops are the
only ``fdiv`` to ``ref`` path, and both are clocked on the falling ``ref`` edge. The read of
the second one by rising-edge logic is a half-cycle path.

Outputs to the analog blocks change on fixed edges:

================================ ================================================================
output                           edge
================================ ================================================================
mode, preset_sel, pfd_rst, sb    falling ``ref`` edge
band, trim, msel, lock, status   rising ``ref`` edge
div_hold                         rises on a falling edge and falls on a rising edge
================================ ================================================================

``div_hold`` is the AND of a rising-edge flip-flop and its falling-edge copy. It is asserted
half a cycle after the pump's pulses, so no feedback edge is cut short, and it is released on
a rising edge, so tspc_div gives its first edge one divider clock after the reference edge.

Sequences
---------
Times are at 100 MHz with the default parameters.

============== ======= ======================================================================
parameter      default use
============== ======= ======================================================================
BIAS_WAIT      200     cycles after enable before the first count (2 us)
STEP_WAIT      30      cycles after every band or preset change before a count (0.3 us)
SEARCH_COUNT   128     cycles in a search window, and its target count
TRIM_COUNT     256     cycles in a trim window, and its target count
LOCK_COUNT     64      cycles in a lock window, and its target count
ACQ_TIMEOUT    1600    cycles allowed for acquisition (16 us)
WAKE_WAIT      20      cycles after the ring is switched on before the divider runs (0.2 us)
============== ======= ======================================================================

**Reset and enable.** After reset the loop is held in preset mode at vmid with the divider
and detector held, band 16, trim 7 and ``sb`` low. Setting enable starts the bias wait.

**Band search.** The preset is vmid, the divider runs and the detector stays in reset. The
search is binary from bit 4. Each step sets its bit, waits STEP_WAIT and counts ``fdiv`` over
SEARCH_COUNT cycles, and the bit is kept when the count is at most SEARCH_COUNT. The band b
left at the end is then compared with b + 1, and the one whose count is nearer the target is
kept, b on a tie. One of the two counts is always known from the search, so this takes at
most one more window. The search takes 7.9 to 9.5 us.

**Pump trim.** The count is taken at vlo and then at vhi, TRIM_COUNT cycles each after a
STEP_WAIT. If the count at vlo is above TRIM_COUNT the band is too fast and moves down by one,
and if the count at vhi is below TRIM_COUNT it moves up by one. The trim then starts again.
Calibration fails when a move would leave 0 to 31, and also when a move would go back to the
band just left (the target falls between two bands). Otherwise the difference d of the two
counts is the band's Kvco/N, d / (TRIM_COUNT x 10 ns x 0.8 V). The trim is the highest code c
for which d <= floor(TRIM_COUNT x q(c) / 4096), and 0 when there is none.

== === === === === === === === === === === === === === === ===
c  1   2   3   4   5   6   7   8   9   10  11  12  13  14  15
q  832 759 692 630 575 524 478 435 397 362 330 301 274 250 228
== === === === === === === === === === === === === === === ===

q(c) = 4096 x 2 x 13.3 MHz/V x 10 ns x 0.8 V / 1.097^(c - 0.5) is the point at which codes c - 1
and c are equally far, in ratio, from Icp x Kvco/N = 48 uA x 13.3 MHz/V for a pump of
24 uA x 1.097^code. The nominal slope (d = 27) gives code 8. One pass takes 5.7 us.

**Acquisition.** The loop is preset to vmid with the divider and detector held for STEP_WAIT
cycles. On a rising edge ``div_hold`` falls, and the mode goes to transparent and
``pfd_rst`` falls at the following falling edge. Lock is declared at the end of the first
LOCK_COUNT window that counts exactly LOCK_COUNT edges with no late flag, and the mode goes
to ping-pong at the next falling edge. After ACQ_TIMEOUT cycles without lock the acquisition starts
again from vmid once, and a second timeout sets ``cal_fail``. With calibration, lock comes
about 17 us after enable in the model at its nominal parameters.

**Lock and loss of lock.** In lock every window must count exactly LOCK_COUNT, and ``late``
must stay low. A late flag, or a count off by one in either direction, clears ``lock`` and
sets ``lol``. With auto_recal the band search, the trim and the acquisition run again.
Without it the loop stays in ping-pong and lock is declared again after the next clean
window.

**Failure.** ``cal_fail`` parks the loop in preset at vmid with the divider and detector
held. A new value of M starts the calibration again, and so does clearing and setting
enable.

**Overrides.** band_override skips the search, keeps the written band and never moves it in
the trim. trim_override skips the trim and takes the written code. skip_cal skips both and
goes from the bias wait to acquisition with both written codes and sets ``cal_done``.

**Standby.** Setting the standby bit sets mode 11 at the next falling edge, where ``sb``,
``pfd_rst`` and ``div_hold`` rise. Lock is cleared, so no loss of lock can be seen, and the codes
and ``msel`` are frozen. Clearing the bit drops ``sb`` at a falling edge. After WAKE_WAIT
cycles ``div_hold`` falls on a rising edge, and the mode goes to transparent and ``pfd_rst``
falls at the next falling edge, and the loop acquires from the held vctrl without a preset,
under the same timeout as above. Nothing is calibrated again, except that a change of M made
during standby, or a standby entered before the codes were settled, makes the wake run the
search, the trim and the acquisition. Standby from the idle state returns there on wake.
Clearing enable at any time other than standby returns the loop to the idle state.

Reset test
----------
``benches/logic/reset_tb.sv`` runs two copies of the logic from power-up in Icarus, one with
``fdiv`` stopped and one with ``fdiv`` at 300 MHz. It counts the output bits that are still
x or z, every output and ``reg_rdata`` at all eight addresses, once with ``rst_n`` held low and
once after its release. ``benches/logic.py`` prints the total as ``unknown_outputs``.
Result: 0. A copy without the band register's reset reads 40, which ``tests/test_logic.py``
checks.

Self-checking bench
-------------------
``benches/logic.py`` compiles and runs both testbenches and prints ``failures``, the number
of failed checks, each listed by name. ``benches/logic/count_tb.sv`` drives the logic with an
ideal ``fdiv``. ``benches/logic/bench_tb.sv`` closes the loop through the real-number model
``euclase_model`` with ``tests/cases/model_nominal.params``, sets the model's ring scale,
skew, jitter, offset charge and divider phase, and reads lock, frequency and vctrl from it.
It shortens BIAS_WAIT to 20 cycles, because the model has no bias to settle, and leaves the
other parameters at their defaults. Every run of it also checks that the model's own
assertions stayed quiet and that ``lock`` and ``cal_fail`` were never high together. Cases
that do not test calibration start with skip_cal from the band nearest the target and
trim 7.

================== ===========================================================================
case               checks
================== ===========================================================================
count (4 runs)     every window at 50, 98.4, 300 and 350 MHz equals f x window within one
                   count, through the whole calibration, which must end in ``cal_fail``
reset_fdiv_stopped reset values of outputs and registers, then ``cal_fail`` at band 31 and no
                   lock with no feedback
registers          M outside 4 to 8 ignored, read-back, skip_cal, enable cleared, standby from
                   idle, standby during the search restarting it
r2_scale           ring scaled 0.80 at M = 8 and 1.23 at M = 4: lock, vctrl within 1.2-2.1 V,
                   ring within 1000 ppm of N x 100 MHz
r2_unreachable     ring scaled 0.70 at M = 8: ``cal_fail`` and no lock ever
band_edge          ring scaled so that the target falls 0.1 % below, on and 0.1 % above the
                   midpoint of the two nearest bands, M = 4 to 8 (15 runs): lock, vctrl, one
                   of the two bands
m_change           lock at M = 4, then M = 8 written: lock at 3.2 GHz
acq_timeout        band 0 at M = 8 by skip_cal: two timeouts, ``cal_fail``, no lock
r7_standby         standby and wake with auto_recal, M = 8 at cml_div4 phases 0 to 3 and M = 4
                   at phases 0 and 2: no ``lol``, codes kept, relock within 300 cycles
s5 (in r7)         ``pfd_rst`` high through standby, no pump pulse in standby, released on a
                   falling reference edge 5 ns after ``div_hold``
s1_kick            kicks of +2 and -2 ns in lock set ``lol``, lock returns without auto_recal
s1_offset          offset charge of +14 and -14 fC: lock declared at a residual error of
                   -305 and +305 ps
lol_recal          a 3 ns kick with auto_recal runs the calibration again and locks
overrides          band_override alone, then both overrides with a new M
s2_m_in_standby    M = 6 written in standby: ``msel`` frozen, wake calibrates, lock at 2.4 GHz
s3_skew            reference clock of the logic moved onto the feedback edge in 2 ps steps and
                   out to 4 ns, with 10 ps rms reference jitter: lock held, no ``lol``
================== ===========================================================================

Result of ``python3 benches/logic.py`` on this tree: 35 runs, 233 checks, 0 failures,
``unknown_outputs = 0``, 33 CPU-seconds (26 s wall on four processes). Lock voltages and
frequencies are from the model, not from transistors. In the band-edge runs the loop locked
between 1.51 and 1.80 V, and every lock was within 10 ppm of its target.

``tests/faults/logic_sync_rising_edge.patch`` moves the crossing to the rising reference
edge. On a copy of the project it gave ``failures = 4``, all in the S3 sweep where the logic's
clock sits on the feedback edge.

Lint and synthesis
------------------

::

    verilator --lint-only -Wall rtl/*.sv --top-module euclase_logic
    TMPDIR=/tmp yosys -p 'read_slang rtl/*.sv; synth -top euclase_logic; stat'

The lint is clean. Yosys gives 1201 generic cells. Mapped to the kit's typical library
(``dfflibmap`` and ``abc`` with ``sg13g2_stdcell_typ_1p20V_25C.lib``) the logic is
1159 cells and 18,300 um2, of which 183 are flip-flops. These figures are from synthesis
alone, before placement.

Cosimulation
------------
``benches/cosim/euclase_cosim.sv`` wraps the logic for ngspice's ``d_cosim`` with Icarus. It
has one input vector and one output vector, in this order:

========== ==================================================================================
vector     positions 0, 1, 2, ...
========== ==================================================================================
input      ref, fdiv, late
output     m1, m0, ps1, ps0, pfd_rst, div_hold, sb, lock, cal_done, cal_fail, lol, s2, s1,
           s0, t3, t2, t1, t0, b4, b3, b2, b1, b0
========== ==================================================================================

The wrapper holds its own reset for two reference cycles and then writes M, band, trim and
control, one register a cycle. The defaults are M = 8, band 16, trim 7 and control 0x21
(enable and skip_cal), and each can be changed with ``+m=``, ``+band=``, ``+trim=`` and
``+control=`` (hexadecimal) in ``sim_args``. With skip_cal the logic goes from the bias wait to
acquisition in transparent mode and to ping-pong when it declares lock. The wrapper sets
BIAS_WAIT and STEP_WAIT to 2 cycles, because a transistor run starts from preset voltages.
Other values are set when it is compiled::

    iverilog -g2012 -s euclase_cosim -o build/cosim/euclase_cosim.vvp \
        benches/cosim/euclase_cosim.sv rtl/*.sv
    iverilog -g2012 -s euclase_cosim -P euclase_cosim.STEP_WAIT=30 \
        -o build/cosim/euclase_cosim_step30.vvp benches/cosim/euclase_cosim.sv rtl/*.sv

A deck turns its analog nets into events with ``adc_bridge``, instantiates the wrapper, and
drives each output through ``dac_bridge`` with 100 ps edges and 1 kOhm in series::

    abridge [ref fdiv late] [dref dfdiv dlate] to_digital
    .model to_digital adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=10p fall_delay=10p
    alogic [dref dfdiv dlate] [dm1 dm0 dps1 dps0 dpfd_rst ddiv_hold dsb dlock dcal_done
    + dcal_fail dlol ds2 ds1 ds0 dt3 dt2 dt1 dt0 db4 db3 db2 db1 db0] euclase
    .model euclase d_cosim simulation="ivlng" sim_args=["euclase_cosim.vvp" "+band=24"] delay=10p
    adac [dm1 dm0 dpfd_rst] [m1_o m0_o pfd_rst_o] to_analog
    .model to_analog dac_bridge out_low=0 out_high={vddl} t_rise=100p t_fall=100p
    r1 m1_o m1 1k

The vvp file is found relative to the directory that ngspice runs in. XSPICE bridges and
``d_cosim`` default to 1 ns of delay each, which would move the logic's clock 1 ns behind the
reference and every output 2 ns behind its edge, so the delays are set to 10 ps as above.
``adc_bridge`` also adds up to one time step of jitter, so the transient step must stay small
around the edges.

``benches/cosim/demo.sp`` runs the wrapper for 2 us with an ideal 100 MHz reference and an
ideal ``fdiv`` 0.3 ns behind it (``cd build/cosim && ngspice -b ../../benches/cosim/demo.sp``).
It printed ``div_hold`` falling at 160 ns and ``pfd_rst`` 5.0 ns later with the reference low,
lock at 0.80 us with ping-pong on the same edge, and mode 10 at the end. It took about
3 CPU-seconds.

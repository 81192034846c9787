import math

import numpy as np

import decks
import measure

# ngspice has no periodic noise analysis and its devices are silent in transient, so
# the phase noise here is an estimate from sensitivities and device noise; it is
# single-sided, rad^2/Hz at the carrier (twice L(f))
BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19

KICK_WIDTH = 8e-12          # s, the 1/e half width of a kick's gaussian
KICK_READ = 1.5             # kick widths after its centre, the node's jump is read
KICK_PHASES = 16            # phases of one cycle kicked at the small size
KICK_REPEATS = (0, 4, 8, 12)  # phases kicked again at the large size
KICK_SMALL = 1e-15          # C
KICK_LARGE = 2.5e-15        # C
KICK_SPACING = 4            # cycles from one kick to the next, before the step in phase
KICK_SETTLE = 2.5           # cycles left out after a kick
START_CYCLES = 6            # start-up before the first reading
TUNE_STEP = 3e-6            # A, into ita and then into itb
TUNE_SETTLE = 2.5e-9        # s after a tuning step
TUNE_CYCLES = 6             # cycles after TUNE_SETTLE
STEPS_PER_CYCLE = 80
FREQ_SETTLE = 1.2e-9        # s, start-up of a frequency point from its kick
FREQ_SKIP = 2               # periods left out after the start-up
FREQ_READ = 5               # periods read, at least
FREQ_PERIODS = 8            # periods a frequency point lasts at its slowest

TANK_NODES = ("xring.n1p", "xring.n1n", "xring.n2p", "xring.n2n", "op", "on")
KICK_NODE = "xring.n1p"
NOISE_GRID = "dec 5 1e4 1e11 1"    # a summary point asks ngspice for each device's share


class NoiseError(ValueError):
    """A noise or sensitivity figure that can't be trusted or wasn't found."""


def _ring_common(band, vc):
    """The ring with v2i, the bias and the three real loads, as the vco bench
    builds them, with vctrl from a source and the band bits at 1.2 V."""
    return f"""
vdd vdd 0 {{vdd}}
vddl vddl 0 {{vddl}}
vsb sb_s 0 0
rsb sb_s sb 1k
xbias vdd vddl 0 sb ib_cp ib_v2i ib_ring ib_div ib_buf ib_c2c1 ib_c2c2 vlo vmid vhi bias
xdcp ib_cp ib_cp 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xdrg ib_ring ib_ring 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
vctl vcs 0 {vc:.5f}
rctl vcs vctrl 1k noisy=0
{decks.bits("b", band, 5)}
xv2i vdd 0 vctrl vmid ib_v2i ita itb v2i
xring vdd vddl 0 ita itb b0 b1 b2 b3 b4 sb op on ring
xdiv vdd 0 ib_div op on d4p d4n cml_div4
xc2c1 vdd vddl 0 ib_c2c1 d4p d4n dclk cml2cmos
cdclk dclk 0 15f
xbuf vdd 0 ib_buf op on clkp clkn cml_buf
{decks.CLOCK_NET}xc2c2 vdd vddl 0 ib_c2c2 op on clkcmos cml2cmos
ccmos clkcmos 0 20f
"""


def frequency_deck(band, vcs, slowest=None):
    """Body of a frequency run of the ring at each control voltage, one
    operating point and a kicked start each; point k writes freq_k.txt
    (time, op - on). A point lasts the start-up and FREQ_PERIODS periods at
    slowest (Hz), by default 0.62 of decks.band_guess, the slowest the band
    runs at any corner."""
    slowest = slowest or 0.62 * decks.band_guess(band)
    tstop = FREQ_SETTLE + FREQ_PERIODS / slowest
    tmax = min(7e-12, 1 / (50 * 1.3 * decks.band_guess(band)))
    lines = [_ring_common(band, vcs[0]).replace(f"vctl vcs 0 {vcs[0]:.5f}", "vctl vcs 0 {vc}"),
             f".param vc={vcs[0]:.5f}",
             "ikick 0 op pwl(0 0 10p 400u 110p 400u 120p 0)",
             ".options method=trap rshunt=1e12", ".control", "set num_threads=1"]
    for k, v in enumerate(vcs):
        lines += [f"alterparam vc={v:.5f}", "reset",
                  f"tran {tmax * 1e12:.3f}p {tstop * 1e9:.4f}n 0 {tmax * 1e12:.3f}p",
                  f"wrdata freq_{k}.txt v(op)-v(on)"]
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def read_frequencies(folder, vcs):
    """Settled frequency (Hz) of each point of a frequency run: the periods
    after the start-up, fitted for what is left of its settling."""
    out = []
    for k, _ in enumerate(vcs):
        cols = measure.read_columns(folder / f"freq_{k}.txt", ["vd"])
        rising = measure.edges(cols["time"], cols["vd"], 0.0, rising=True)
        rising = rising[rising > FREQ_SETTLE]
        if rising.size < FREQ_SKIP + FREQ_READ + 1:
            raise NoiseError(f"{folder.name} point {k}: {rising.size} periods; the ring did not oscillate long enough")
        out.append(1 / settled_period(rising[FREQ_SKIP:], rising[FREQ_SKIP], rising[-1]))
    return np.array(out)


def kick_plan(f0):
    """Times of the kicks and of the reading windows for a ring near f0.

    Returns a dict: kicks, a list of (time, charge); windows, a list of
    (start, end) with window 0 before the first kick and window k+1 after
    kick k; tune, the two (step time, start, end) of the current steps into
    ita and itb; tstop.

    The phases are kicked in rising order, so one kick follows the last by
    KICK_SPACING cycles plus the step in phase, and a phase that wraps takes
    one more cycle. Every window then lasts at least one cycle."""
    period = 1 / f0
    start = decks.SETTLE + START_CYCLES * period
    phases = [(k / KICK_PHASES, KICK_SMALL) for k in range(KICK_PHASES)]
    phases += [(k / KICK_PHASES, KICK_LARGE) for k in KICK_REPEATS]
    kicks, windows = [], []
    base = start + 3 * period
    last = None
    for frac, q in phases:
        if last is not None:
            base += KICK_SPACING * period
            if frac <= last:
                base += period
        kicks.append((base + frac * period, q))
        last = frac
    windows.append((start, kicks[0][0] - 0.5 * period))
    for (tk, _), (tn, _) in zip(kicks, kicks[1:]):
        windows.append((tk + KICK_SETTLE * period, tn - 0.5 * period))
    step = kicks[-1][0] + (KICK_SETTLE + 1.5) * period
    windows.append((kicks[-1][0] + KICK_SETTLE * period, step - 0.5 * period))
    tune = []
    for _ in range(2):
        begin = step + TUNE_SETTLE
        end = begin + TUNE_CYCLES * period
        tune.append((step, begin, end))
        step = end
    return dict(kicks=kicks, windows=windows, tune=tune, tstop=step + 0.2 * period, period=period)


def _smooth_kicks(kicks):
    """Sum of gaussians, each of charge q at tk: sharp PWL corners made
    breakpoints that stopped cml_div4's VBIC devices at ss."""
    terms = [f"{q / (KICK_WIDTH * math.sqrt(math.pi)):.5e}*exp(-((time-{tk:.6e})/{KICK_WIDTH:.3e})^2)"
             for tk, q in kicks]
    return " + ".join(terms)


def _smooth_step(t0, amplitude):
    return f"{amplitude / 2:.4e}*(1+tanh((time-{t0:.6e})/20e-12))"


def kick_deck(band, vc, f0):
    """Body of the impulse-sensitivity run: charge kicks into one tank node at
    spread phases of the cycle, then a step of TUNE_STEP into ita and one more
    into itb. Writes kick.txt (time, op - on, the kicked node)."""
    plan = kick_plan(f0)
    tmax = min(7e-12, plan["period"] / STEPS_PER_CYCLE)
    (ta, _, _), (tb, _, _) = plan["tune"]
    body = _ring_common(band, vc) + f"""
ikick 0 op pwl(0 0 10p 100u 110p 100u 120p 0)
bisf 0 {KICK_NODE} i={_smooth_kicks(plan["kicks"])}
bsta 0 ita i={_smooth_step(ta + 50e-12, TUNE_STEP)}
bstb 0 itb i={_smooth_step(tb + 50e-12, TUNE_STEP)}
.options method=trap rshunt=1e12
.control
set num_threads=1
tran {tmax * 1e12:.3f}p {plan["tstop"] * 1e9:.4f}n 0 {tmax * 1e12:.3f}p
wrdata kick.txt v(op)-v(on) v({KICK_NODE})
.endc
"""
    return body, plan


DRIFT_TAUS = np.geomspace(1e-9, 20e-9, 40)   # s, time constants tried for the start-up drift


def _window_fit(crossings, windows):
    """Common period and one offset a window: crossing j of window w at
    a_w + T j + B exp(-t_j / tau). The exponential takes up what is left of
    the start-up: the bias and tail currents settle with a few ns, and the
    period still moves by tens of fs a cycle when the first kicks come. Tau is
    the best of DRIFT_TAUS."""
    rows, cols, times = [], [], []
    index = np.arange(crossings.size)
    for w, (lo, hi) in enumerate(windows):
        sel = np.nonzero((crossings >= lo) & (crossings <= hi))[0]
        if sel.size < 1:
            raise NoiseError(f"reading window {w} ({lo*1e9:.3f}-{hi*1e9:.3f} ns) holds no crossing")
        for j in sel:
            rows.append(w)
            cols.append(index[j])
            times.append(crossings[j])
    times = np.array(times)
    base = np.zeros((len(rows), len(windows) + 2))
    base[np.arange(len(rows)), rows] = 1.0
    base[:, -2] = cols
    best = None
    for tau in DRIFT_TAUS:
        base[:, -1] = np.exp(-(times - times[0]) / tau)
        sol, *_ = np.linalg.lstsq(base, times, rcond=None)
        err = float(np.sum((base @ sol - times) ** 2))
        if best is None or err < best[0]:
            best = (err, sol)
    sol = best[1]
    return sol[:-2], sol[-2]


def phase_shifts(crossings, kicks, windows):
    """Each kick's phase shift (rad, positive when the ring is advanced) and
    its phase in the cycle (rad after the last rising crossing), from the
    rising zero crossings of the output. The offsets of the windows before and
    after a kick differ by the shift; the period is common to all windows."""
    crossings = np.asarray(crossings, dtype=float)
    if crossings.size < 3 or np.any(np.diff(crossings) <= 0):
        raise NoiseError("too few or unordered crossings")
    if len(windows) != len(kicks) + 1:
        raise NoiseError("needs one reading window more than kicks")
    offsets, period = _window_fit(crossings, windows)
    shifts = -2 * math.pi * np.diff(offsets) / period
    phases = []
    for tk, _ in kicks:
        before = crossings[crossings <= tk]
        if before.size == 0:
            raise NoiseError("a kick comes before the first crossing")
        phases.append(2 * math.pi * (((tk - before[-1]) / period) % 1.0))
    return shifts, np.array(phases), period


def settled_period(crossings, lo, hi):
    """The period (s) that a step response between lo and hi settles to: the
    periods read there are fitted with P + A exp(-(t - lo) / tau), tau the best
    of DRIFT_TAUS, because ita and itb settle with a few ns (their diodes' gm
    against the gates of three tails) and a plain mean would read short."""
    c = np.asarray(crossings, dtype=float)
    sel = c[(c >= lo) & (c <= hi)]
    if sel.size < 6:
        raise NoiseError(f"{sel.size} crossings between {lo*1e9:.2f} and {hi*1e9:.2f} ns")
    periods = np.diff(sel)
    t = 0.5 * (sel[1:] + sel[:-1]) - lo
    best = None
    for tau in DRIFT_TAUS:
        a = np.column_stack([np.ones_like(t), np.exp(-t / tau)])
        sol, *_ = np.linalg.lstsq(a, periods, rcond=None)
        err = float(np.sum((a @ sol - periods) ** 2))
        if best is None or err < best[0]:
            best = (err, sol)
    return best[1][0]


def fourier_fit(phases, values, harmonics):
    """a0, and (a_n, b_n) for n = 1..harmonics, of values(x) by least squares."""
    x = np.asarray(phases, dtype=float)
    y = np.asarray(values, dtype=float)
    if x.size < 2 * harmonics + 2:
        raise NoiseError(f"{x.size} points can't fit {harmonics} harmonics")
    cols = [np.ones_like(x)]
    for n in range(1, harmonics + 1):
        cols += [np.cos(n * x), np.sin(n * x)]
    sol, *_ = np.linalg.lstsq(np.vstack(cols).T, y, rcond=None)
    return sol[0], sol[1::2], sol[2::2]


def read_kicks(path, plan):
    """The kick run's figures: sensitivity samples (rad/C), its Fourier
    coefficients, the check of the large kicks, the period and the tuning
    sensitivities (Hz/A into ita and itb), and qmax (C) of the kicked node."""
    cols = measure.read_columns(path, ["vd", "vn"])
    t, vd, vn = cols["time"], cols["vd"], cols["vn"]
    crossings = measure.edges(t, vd, 0.0, rising=True)
    kicks, windows = plan["kicks"], plan["windows"]
    shifts, phases, period = phase_shifts(crossings, kicks, windows)
    charges = np.array([q for _, q in kicks])
    sens = shifts / charges
    small = charges == KICK_SMALL
    if np.count_nonzero(small) != KICK_PHASES:
        raise NoiseError("the kick run lost its small kicks")
    a0, a, b = fourier_fit(phases[small], sens[small], 5)
    s_rms = math.sqrt(a0 ** 2 + 0.5 * float(np.sum(a ** 2 + b ** 2)))
    # the large kicks against the small ones at the same phase, rms over the four
    near = np.interp(phases[~small], phases[small], sens[small], period=2 * math.pi)
    linear_dev = float(np.sqrt(np.mean((sens[~small] - near) ** 2)) / s_rms)

    # tuning sensitivities from the periods after each step
    (a_step, _, a_hi), (b_step, _, b_hi) = plan["tune"]
    t_a = settled_period(crossings, a_step + 0.5 * period, a_hi)
    t_b = settled_period(crossings, b_step + 0.5 * period, b_hi)
    f0, f_a, f_b = 1 / period, 1 / t_a, 1 / t_b
    sens_a = (f_a - f0) / TUNE_STEP
    sens_b = (f_b - f_a) / TUNE_STEP

    # qmax: the kicked node's capacitance, from the jump each kick makes against
    # the cycle before, times the node's amplitude before the first kick; the
    # jump is read early, with the share of the charge in by then, because
    # the load discharges the node within the kick
    share = 0.5 * (1 + math.erf(KICK_READ))
    jumps = []
    for tk, q in kicks:
        after = tk + KICK_READ * KICK_WIDTH
        v_now = np.interp(after, t, vn)
        v_before = np.interp(after - period, t, vn)
        jumps.append((v_now - v_before) / (q * share))
    cap = 1 / float(np.median(jumps))
    lo, hi = windows[0]
    seg = vn[(t >= lo) & (t <= hi)]
    amplitude = 0.5 * float(np.max(seg) - np.min(seg))
    if not (cap > 0 and amplitude > 0):
        raise NoiseError("the kicked node's capacitance or swing came out non-positive")
    return dict(phases=phases, sens=sens, charges=charges, a0=a0, a=a, b=b, s_rms=s_rms,
                linear_dev=linear_dev, period=period, f0=f0, sens_a=sens_a, sens_b=sens_b,
                cap=cap, amplitude=amplitude, qmax=cap * amplitude)


def noise_deck(band, vc):
    """Body of the ring's .noise run at its switching point. The free ring's
    operating point is the balanced one (every pair at half current); each
    tank node, ita and itb is then tied for AC to a 0 V sense source through
    1 F, which leaves that point alone, so each sense carries the node's
    short-circuit noise current. Writes tank_K.txt (the sense's noise and the
    two tails of that stage), check_0.txt, tune_a.txt, tune_b.txt and
    tune_sum.txt (ita's and itb's noise added, for their correlation), and
    prints the operating point for the hand checks."""
    probe = list(TANK_NODES) + ["ita", "itb"]
    holds = []
    for k, node in enumerate(probe):
        holds += [f"chold{k} {node} h{k} 1", f"vh{k} h{k} 0 dc 0", f"hs{k} s{k} 0 vh{k} 1"]
    na, nb = len(TANK_NODES), len(TANK_NODES) + 1
    holds.append(f"hsum sum 0 poly(2) vh{na} vh{nb} 0 1 1")
    ctl = ["set num_threads=1", "op",
           'echo "balance $&v(xring.n1p) $&v(xring.n1n) $&v(op) $&v(on) $&v(ita) $&v(itb)"']
    devices = ["n.xring.xmta1.nsg13_hv_nmos", "n.xring.xmtb1.nsg13_hv_nmos",
               "n.xring.xmda.nsg13_hv_nmos", "n.xring.xmdb.nsg13_hv_nmos",
               "q.xring.xqa1p.qnpn13g2", "q.xring.xqa1n.qnpn13g2", "q.xring.xqb1n.qnpn13g2"]
    for dev in devices:
        current = "ids" if dev.startswith("n.") else "ic"
        ctl.append(f'echo "device {dev} $&@{dev}[gm] $&@{dev}[{current}]"')
    # each noise run makes two plots, its densities first
    for k, node in enumerate(TANK_NODES):
        stage = "1" if k < 2 else ("2" if k < 4 else "3")
        ctl.append(f"noise v(s{k}) vnin {NOISE_GRID}")
        ctl.append(f"setplot noise{2 * k + 1}")
        ctl.append(f"wrdata tank_{k}.txt onoise_spectrum "
                   f"onoise_n.xring.xmta{stage}.nsg13_hv_nmos onoise_n.xring.xmtb{stage}.nsg13_hv_nmos")
        if k == 0:
            ctl.append("wrdata check_0.txt onoise_n.xring.xmta1.nsg13_hv_nmos_idid "
                       "onoise_q.xring.xqa1p.qnpn13g2_ic onoise_n.xring.xrl1p.nr1")
    for k, (out, name) in enumerate(((f"s{na}", "tune_a"), (f"s{nb}", "tune_b"), ("sum", "tune_sum"))):
        ctl += [f"noise v({out}) vnin {NOISE_GRID}", f"setplot noise{2 * (na + k) + 1}",
                f"wrdata {name}.txt onoise_spectrum"]
    return _ring_common(band, vc) + "\n".join(holds) + f"""
vnin nin 0 dc 0 ac 1
rnin nin 0 1k noisy=0
.control
{chr(10).join(ctl)}
.endc
"""


def spectrum(path, columns=1):
    """Frequencies and the power densities (squares of ngspice's amplitude
    densities) of a noise wrdata file; fails on a garbled, negative or
    non-finite value, since a negative density reads back as NaN or garbage."""
    names = [f"c{k}" for k in range(columns)]
    cols = measure.read_columns(path, names)
    f = cols["time"]
    out = []
    for name in names:
        amp = cols[name]
        if not np.all(np.isfinite(amp)) or np.any(amp < 0):
            raise NoiseError(f"{path.name}: a noise density that is negative or not a number")
        out.append(amp ** 2)
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise NoiseError(f"{path.name}: frequencies don't rise")
    return f, out


def loglog(f_grid, f, s):
    """s(f) interpolated in log-log at f_grid; fails outside the swept range."""
    f_grid = np.asarray(f_grid, dtype=float)
    if np.any(f_grid < f[0] * 0.999) or np.any(f_grid > f[-1] * 1.001):
        raise NoiseError("a frequency outside the noise sweep was asked for")
    return np.exp(np.interp(np.log(f_grid), np.log(f), np.log(np.maximum(s, 1e-60))))


def read_ring_noise(folder, text):
    """The ring's noise run: tank nodes' short-circuit densities with their
    stage's two tails, the tuning densities, the operating point and the
    hand checks (ratio of each device's .noise to its hand figure)."""
    tank, tails = [], []
    for k, _ in enumerate(TANK_NODES):
        f, (total, tail_a, tail_b) = spectrum(folder / f"tank_{k}.txt", 3)
        tank.append(total)
        tails.append((tail_a, tail_b))
    _, (s_a,) = spectrum(folder / "tune_a.txt")
    _, (s_b,) = spectrum(folder / "tune_b.txt")
    _, (s_sum,) = spectrum(folder / "tune_sum.txt")
    _, (c_mos, c_hbt, c_res) = spectrum(folder / "check_0.txt", 3)
    op = {}
    balance = None
    for line in text.splitlines():
        w = line.split()
        if len(w) == 4 and w[0] == "device":
            op[w[1].split(".")[2]] = (float(w[2]), float(w[3]))
        elif len(w) == 7 and w[0] == "balance":
            balance = [float(x) for x in w[1:]]
    need = {"xmta1", "xmtb1", "xmda", "xmdb", "xqa1p", "xqa1n", "xqb1n"}
    if balance is None or not need <= set(op):
        raise NoiseError("the ring's noise run printed no operating point")
    return dict(f=f, tank=tank, tails=tails, s_a=s_a, s_b=s_b, s_sum=s_sum, op=op, balance=balance,
                check=(c_mos, c_hbt, c_res))


def hand_checks(noise, vdd, temp_c):
    """Each checked device's .noise at 100 MHz against its hand figure, as a
    ratio: the tail's channel noise against 4kT(2/3)gm, the main pair's
    collector noise against 2qIc and the load's against 4kT/R. The tail's and
    the collector's noise reach the sense split between the pair's two sides,
    so a quarter of each is expected there."""
    kt4 = 4 * BOLTZMANN * (temp_c + 273.15)
    k = int(np.argmin(np.abs(np.log(noise["f"] / 1e8))))
    c_mos, c_hbt, c_res = (c[k] for c in noise["check"])
    gm_tail, _ = noise["op"]["xmta1"]
    _, ic_a = noise["op"]["xqa1p"]
    load = abs(noise["op"]["xqa1n"][1]) + abs(noise["op"]["xqb1n"][1])
    r_load = (vdd - noise["balance"][0]) / load
    return {"tail 4kT(2/3)gm": c_mos / (kt4 * 2 / 3 * gm_tail / 4),
            "collector 2qIc": c_hbt / (2 * ELECTRON * abs(ic_a) / 4),
            "load 4kT/R": c_res / (kt4 / r_load)}


def ring_phase_noise(f, kicks, noise, harmonics=5):
    """The ring's open-loop phase noise (rad^2/Hz) at offsets f, by part.

    Tank nodes: sum over the six nodes of
        [a0^2 S(f) + sum_n c_n^2/4 (S(n f0 - f) + S(n f0 + f))] / (2 pi f)^2
    with the kicked node's sensitivity s(x) = a0 + sum c_n cos(n x + theta_n)
    (rad/C) for every node, and the tails taken out of the baseband term.
    Tuning: (Fa^2 Sa + Fb^2 Sb + Fa Fb (Ssum - Sa - Sb)) / f^2.
    Tails: each stage's tail, referred to ita or itb by the mirror's gm ratio,
    moves a third of the ring."""
    f = np.asarray(f, dtype=float)
    f0 = kicks["f0"]
    a0 = kicks["a0"]
    cn2 = np.asarray(kicks["a"][:harmonics]) ** 2 + np.asarray(kicks["b"][:harmonics]) ** 2
    fn, op = noise["f"], noise["op"]
    nodes = np.zeros_like(f)
    for total, (tail_a, tail_b) in zip(noise["tank"], noise["tails"]):
        base = np.maximum(total - tail_a - tail_b, 0.0)
        term = a0 ** 2 * loglog(f, fn, base)
        for n in range(1, len(cn2) + 1):
            term += cn2[n - 1] / 4 * (loglog(n * f0 - f, fn, total) + loglog(n * f0 + f, fn, total))
        nodes += term
    nodes /= (2 * math.pi * f) ** 2
    fa, fb = kicks["sens_a"], kicks["sens_b"]
    s_a, s_b, s_sum = (loglog(f, fn, s) for s in (noise["s_a"], noise["s_b"], noise["s_sum"]))
    tuning = (fa ** 2 * s_a + fb ** 2 * s_b + fa * fb * (s_sum - s_a - s_b)) / f ** 2
    ratio_a = op["xmda"][0] / op["xmta1"][0]
    ratio_b = op["xmdb"][0] / op["xmtb1"][0]
    tails = np.zeros_like(f)
    for stage in (0, 2, 4):
        tail_a, tail_b = noise["tails"][stage]
        tails += ((fa * ratio_a / 3) ** 2 * 4 * loglog(f, fn, tail_a)
                  + (fb * ratio_b / 3) ** 2 * 4 * loglog(f, fn, tail_b)) / f ** 2
    tuning = np.maximum(tuning, 0.0)
    return {"ring nodes": nodes, "ring tuning": tuning, "ring tails": tails}


def pump_noise_deck(code, v_lock):
    """Body of the pump's .noise run with UP and DN both on, as in the reset
    pulse, and out held at the lock voltage by a source whose current is
    sensed. Writes pump.txt."""
    lines = [f"""
vdd vdd 0 {{vdd}}
vddl vddl 0 {{vddl}}
vsb sb_s 0 0
rsb sb_s sb 1k
xbias vdd vddl 0 sb ib_cp ib_v2i ib_ring ib_div ib_buf ib_c2c1 ib_c2c2 vlo vmid vhi bias
vup up_s 0 {{vddl}}
rup up_s up 1k noisy=0
vdn dn_s 0 {{vddl}}
rdn dn_s dn 1k noisy=0
{decks.bits("t", code, 4)}
vcpoff cpoff_s 0 0
rcpoff cpoff_s cpoff 1k noisy=0
vsbh sbh_s 0 0
rsbh sbh_s sbh 1k noisy=0
vvc vctrl 0 {v_lock:.5f}
vout out 0 {v_lock:.5f}
hsense sense 0 vout 1
xcp vdd vddl 0 ib_cp up dn t0 t1 t2 t3 cpoff sbh vctrl out cp
vnin nin 0 dc 0 ac 1
rnin nin 0 1k noisy=0
.control
set num_threads=1
op
echo "pump net $&i(vout)"
noise v(sense) vnin {NOISE_GRID}
setplot noise1
wrdata pump.txt onoise_spectrum
.endc
"""]
    return "\n".join(lines)


def filter_noise_deck(v_lock):
    """Body of the filter's .noise run: vctrl and C1's node held at the lock
    voltage, the current into vctrl sensed. The resistor's voltage noise is
    that current times R. Writes filter.txt."""
    return f"""
vvc vctrl 0 {v_lock:.5f}
vc1 c1n 0 {v_lock:.5f}
hsense sense 0 vvc 1
xlpf vctrl c1n 0 lpf
vnin nin 0 dc 0 ac 1
rnin nin 0 1k noisy=0
.control
set num_threads=1
op
noise v(sense) vnin {NOISE_GRID}
setplot noise1
wrdata filter.txt onoise_spectrum
.endc
"""


def pump_on_deck(v_lock, vdd):
    """Body of the run that times the pump's switches in lock: refin and fdiv
    aligned at 100 MHz through 50 Ohm with 100 ps edges into the detector,
    which drives the pump (bias from the bias block, out held at the lock
    voltage). UP's switch is on while its gate is below vdd/2, DN's while its
    gate is above; both are timed on the second reference edge, since the
    detector starts from a half-on DC point."""
    return f"""
vdd vdd 0 {{vdd}}
vddl vddl 0 {{vddl}}
vsb sb_s 0 0
rsb sb_s sb 1k
xbias vdd vddl 0 sb ib_cp ib_v2i ib_ring ib_div ib_buf ib_c2c1 ib_c2c2 vlo vmid vhi bias
vrst rst 0 0
vr rs 0 pulse(0 {{vddl}} 0.95n 100p 100p 4.9n 10n)
rr rs refi 50
vf fs 0 pulse(0 {{vddl}} 0.95n 100p 100p 4.9n 10n)
rf fs fdi 50
xpfd vddl 0 refi fdi rst ref up dn late pfd
cref ref 0 20f
clate late 0 5f
{decks.bits("t", 7, 4)}
vcpoff cpoff_s 0 0
rcpoff cpoff_s cpoff 1k
vsbh sbh_s 0 0
rsbh sbh_s sbh 1k
vvc vctrl 0 {v_lock:.5f}
vout out 0 {v_lock:.5f}
xcp vdd vddl 0 ib_cp up dn t0 t1 t2 t3 cpoff sbh vctrl out cp
.options method=trap
.control
set num_threads=1
tran 5p 14n 0 5p
meas tran upon trig v(xcp.gup_o) val={vdd / 2:.4f} td=5n fall=1 targ v(xcp.gup_o) val={vdd / 2:.4f} td=5n rise=1
meas tran dnon trig v(xcp.gdn_o) val={vdd / 2:.4f} td=5n rise=1 targ v(xcp.gdn_o) val={vdd / 2:.4f} td=5n fall=1
echo "on time $&upon $&dnon"
.endc
"""


def read_on_time(text):
    for line in text.splitlines():
        w = line.split()
        if len(w) == 4 and w[:2] == ["on", "time"]:
            try:
                up, dn = float(w[2]), float(w[3])
            except ValueError as exc:
                raise NoiseError("the pump's switch times were not measured") from exc
            if not (0 < up < 5e-9 and 0 < dn < 5e-9):
                raise NoiseError(f"the pump's switches were on for {up:.3g} s and {dn:.3g} s")
            return up, dn
    raise NoiseError("the pump's switch times were not printed")

import dataclasses
import math

import numpy as np

T_REF = 10e-9


def expm(a):
    """Matrix exponential by scaling and squaring of a Taylor series."""
    norm = np.linalg.norm(a, ord=np.inf)
    s = max(0, int(math.ceil(math.log2(norm))) + 1) if norm > 0 else 0
    b = a / (2 ** s)
    term = np.eye(a.shape[0])
    out = term.copy()
    for k in range(1, 30):
        term = term @ b / k
        out = out + term
    for _ in range(s):
        out = out @ out
    return out


@dataclasses.dataclass
class Loop:
    icp: float            # pump current, A
    kvco_n: float         # Kvco / N, Hz/V
    r: float = 14e3       # filter resistor, ohm
    c1: float = 30e-12    # filter's integrating capacitor, F
    c2: float = 0.7e-12   # capacitor on vctrl, F
    cs: float = 0.6e-12   # each sampling capacitor, F
    ron: float = 1e3      # share-side switch, ohm
    t_ref: float = T_REF  # reference period, s
    swap: float = 0.5     # share starts this share of T after the pump's edge
    cout: float = 0.0     # the pump's output node, F: it pumps with the capacitor and stays at the swap
    tune_tau: float = 0.0  # each of two equal poles from vctrl to the ring's frequency, s

    def matrices(self):
        """A and B of x = [v2, vs, v1, e, w1, w2, vp] with input q (C); w1 and
        w2, the tuning path's two poles, are left out when tune_tau is zero."""
        c2, cs, c1, r, ron = self.c2, self.cs, self.c1, self.r, self.ron
        k = self.kvco_n * self.t_ref
        lag = 2 if self.tune_tau > 0 else 0
        n = 4 + lag
        ac = np.zeros((n, n))
        ac[:3, :3] = [
            [-1 / (ron * c2) - 1 / (r * c2), 1 / (ron * c2), 1 / (r * c2)],
            [1 / (ron * cs), -1 / (ron * cs), 0.0],
            [1 / (r * c1), 0.0, -1 / (r * c1)],
        ]
        if lag:
            a = 1 / self.tune_tau
            ac[4, 0], ac[4, 4] = a, -a
            ac[5, 4], ac[5, 5] = a, -a
            ac[3, 5] = -k
        else:
            ac[3, 0] = -k
        first = np.eye(n + 1)
        first[:n, :n] = expm(ac * self.swap * self.t_ref)
        second = np.eye(n + 1)
        second[:n, :n] = expm(ac * (1 - self.swap) * self.t_ref)
        pumped = cs + self.cout
        swap = np.eye(n + 1)
        # vp joins as the sharing capacitor, which leaves to pump next and shares with the output node
        swap[1, 1], swap[1, n] = 0.0, 1.0
        swap[n, n], swap[n, 1] = self.cout / pumped, cs / pumped
        a = second @ swap @ first
        q = np.zeros(n + 1)
        q[n] = 1 / pumped
        b = a @ q
        return a, b.reshape(n + 1, 1)

    def size(self):
        return 7 if self.tune_tau > 0 else 5

    def open_loop(self, f):
        """L at frequencies f (Hz): the loop gain, positive real at low f."""
        a, b = self.matrices()
        c = np.zeros((1, self.size()))
        c[0, 3] = 1.0
        out = []
        for fi in np.atleast_1d(f):
            z = np.exp(1j * 2 * math.pi * fi * self.t_ref)
            h = (c @ np.linalg.solve(z * np.eye(self.size()) - a, b))[0, 0]
            out.append(-self.icp * h)
        return np.array(out)

    def poles(self):
        a, b = self.matrices()
        c = np.zeros((1, self.size()))
        c[0, 3] = 1.0
        return np.linalg.eigvals(a + b @ c * self.icp)

    def figures(self):
        """Crossover fc (Hz), phase margin (deg) and closed-loop -3 dB bandwidth (Hz).

        Raises ValueError for a loop that is unstable or has no crossover
        below half the reference frequency."""
        if np.max(np.abs(self.poles())) >= 1.0:
            raise ValueError("the sampled loop is unstable")
        fmax = 0.5 / self.t_ref
        f = np.logspace(3, math.log10(fmax * 0.999), 4000)
        l = self.open_loop(f)
        mag = np.abs(l)
        below = np.nonzero(mag < 1.0)[0]
        if below.size == 0 or below[0] == 0:
            raise ValueError("no unity-gain crossover below half the reference frequency")
        i = below[0]
        fc = _interp_log(f[i - 1], f[i], mag[i - 1], mag[i], 1.0)
        ph = np.unwrap(np.angle(l))
        pm = 180.0 + math.degrees(np.interp(math.log(fc), np.log(f), ph))
        h = np.abs(l / (1 + l))
        low = np.nonzero(h < 1 / math.sqrt(2))[0]
        if low.size == 0:
            raise ValueError("the closed loop never falls 3 dB below half the reference frequency")
        j = low[0]
        bw = _interp_log(f[j - 1], f[j], h[j - 1], h[j], 1 / math.sqrt(2))
        return fc, pm, bw


def _interp_log(f0, f1, m0, m1, target):
    """Frequency where a magnitude crosses target, interpolated in log-log."""
    x0, x1 = math.log(f0), math.log(f1)
    y0, y1 = math.log(m0), math.log(m1)
    if y1 == y0:
        return f0
    return math.exp(x0 + (math.log(target) - y0) * (x1 - x0) / (y1 - y0))


def continuous_fc(icp, r, kvco_n):
    """The hand formula fc = Icp R (Kvco/N) / 2 pi (Z ≈ R at crossover)."""
    return icp * r * kvco_n / (2 * math.pi)


def step_response(loop, e0, cycles):
    """Phase error at each reference edge after a phase error e0 (s) at edge 0,
    the loop otherwise at rest: the sampled loop's own time response."""
    a, b = loop.matrices()
    x = np.zeros((loop.size(), 1))
    x[3, 0] = e0
    out = []
    for _ in range(cycles):
        e = x[3, 0]
        out.append(e)
        x = a @ x + b * (loop.icp * e)
    return np.array(out)


# Noise budget. Every density is single-sided; phase noise is in rad^2/Hz at
# the carrier (twice L(f)), timing noise in s^2/Hz at the detector's input.

def closed_loop(loop, f):
    """The loop's low-pass (L/(1+L)) and high-pass (1/(1+L)) transfers at f."""
    l = loop.open_loop(f)
    return l / (1 + l), 1 / (1 + l)


def filter_transfer(loop, f):
    """vctrl over a voltage in series with R: C2 with both sampling capacitors
    against R and C1, the continuous form of the filter."""
    w = 2 * math.pi * np.asarray(f, dtype=float)
    z2 = 1 / (1j * w * (loop.c2 + 2 * loop.cs))
    z1 = 1 / (1j * w * loop.c1)
    return z2 / (z2 + z1 + loop.r)


def tuning_lag(loop, f):
    """The tuning path's two poles, from vctrl to the ring's frequency, at f."""
    w = 2 * math.pi * np.asarray(f, dtype=float)
    return 1 / (1 + 1j * w * loop.tune_tau) ** 2


def output_phase_noise(loop, f, n, vco=None, pump=None, resistor=None, timing=None):
    """Output phase noise by source (rad^2/Hz at the carrier) at offsets f.

    vco       the free oscillator's phase noise, a dict of parts or one array
    pump      the pump's output current noise, averaged over the cycle (A^2/Hz)
    resistor  the filter resistor's voltage noise (V^2/Hz)
    timing    timing noise at the detector's input, a dict by name (s^2/Hz)
    The oscillator's and the resistor's noise are high-passed by the loop;
    the pump's charge and the timing noise are low-passed and scaled by
    2 pi f_out, the pump's through e = q / Icp, one period's charge a period."""
    f = np.asarray(f, dtype=float)
    f_out = n / loop.t_ref
    low, high = closed_loop(loop, f)
    out = {}
    if vco is not None:
        parts = vco if isinstance(vco, dict) else {"oscillator": vco}
        for name, s in parts.items():
            out[name] = np.asarray(s, dtype=float) * np.abs(high) ** 2
    if pump is not None:
        s_e = np.asarray(pump, dtype=float) * (loop.t_ref / loop.icp) ** 2
        out["pump"] = (2 * math.pi * f_out) ** 2 * s_e * np.abs(low) ** 2
    if resistor is not None:
        kvco = loop.kvco_n * n
        s_v = np.asarray(resistor, dtype=float) * np.abs(filter_transfer(loop, f) * tuning_lag(loop, f)) ** 2
        out["filter resistor"] = (kvco / f) ** 2 * s_v * np.abs(high) ** 2
    for name, s in (timing or {}).items():
        out[name] = (2 * math.pi * f_out) ** 2 * np.asarray(s, dtype=float) * np.abs(low) ** 2
    return out


def integrate(f, s):
    """Integral of s over f, trapezoids in log f (s f d ln f)."""
    f = np.asarray(f, dtype=float)
    s = np.asarray(s, dtype=float)
    if f.size < 2 or f.shape != s.shape or np.any(np.diff(f) <= 0):
        raise ValueError("needs rising frequencies and a density of the same length")
    if not np.all(np.isfinite(s)) or np.any(s < 0):
        raise ValueError("a phase noise density is negative or not a number")
    y = s * f
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(np.log(f))))


def jitter(f, s, f_out, f_low=100e3, f_high=50e6):
    """Rms jitter (s) from phase noise s (rad^2/Hz) integrated f_low to f_high."""
    f = np.asarray(f, dtype=float)
    if f[0] > f_low * 1.0001 or f[-1] < f_high * 0.9999:
        raise ValueError("the phase noise does not cover the integration band")
    keep = (f >= f_low * 0.9999) & (f <= f_high * 1.0001)
    return math.sqrt(integrate(f[keep], np.asarray(s, dtype=float)[keep])) / (2 * math.pi * f_out)


def offsets(f_low=100e3, f_high=50e6, points_per_decade=40):
    decades = math.log10(f_high / f_low)
    return np.logspace(math.log10(f_low), math.log10(f_high), int(round(decades * points_per_decade)) + 1)


if __name__ == "__main__":
    for icp in (40e-6, 48e-6):
        fc, pm, bw = Loop(icp=icp, kvco_n=13.3e6).figures()
        print(f"Icp {icp*1e6:.0f} uA: fc {fc/1e6:.3f} MHz, PM {pm:.1f} deg, "
              f"bw {bw/1e6:.3f} MHz, hand fc {continuous_fc(icp, 14e3, 13.3e6)/1e6:.3f} MHz")
    for g in (0.5, 1.0, 1.7):
        fc, pm, bw = Loop(icp=48e-6 * g, kvco_n=13.3e6).figures()
        print(f"gain x{g}: fc {fc/1e6:.3f} MHz, PM {pm:.1f}, bw {bw/1e6:.3f} MHz")

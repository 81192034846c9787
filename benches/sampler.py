#!/usr/bin/env python3
import argparse
import copy
import math
import os
import re
import sys
import time

import numpy as np

import benchenv
import decks
import measure
import oscbench
import pll
import spicerun
import tuning

F_REF = 100e6
F_HALF = F_REF / 2
TARGET = 3.2e9
RESET_CODE = 7            # the trim before calibration (about 48 uA)
WINDOW = (45e-9, 85e-9)   # two periods of 50 MHz, after the share has settled
FIRST_BAND = 24
FIRST_RATIO = 0.9         # lowest frequency over band_guess at vmid at any corner, sizes the first run
BAND_SPREAD = 1.1         # how far a band's frequency may fall below the first band's ratio to its guess
K_GUESS = 500e6           # Hz/V, places the second point on the chosen band
CHORD_MIN = 0.1           # V
SHORT = 0.85
# signoff numbers the samples of a draw from 1 after its base, a multiple of 10000
SAMPLE_BASE = 10000


def half_rate_peak(t, v, f_half, start, stop):
    """Peak of the component of v at f_half over [start, stop], a whole number
    of its periods, after the straight line through the window's two ends is
    taken off (a drift then leaves nothing at f_half). A square wave of half
    step a gives 4a/pi."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise measure.MeasureError("time and value must be equal arrays of two or more points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) < 0):
        raise measure.MeasureError("the waveform is garbled")
    if not (f_half > 0 and stop > start):
        raise measure.MeasureError("needs a positive frequency and a window")
    periods = (stop - start) * f_half
    if periods < 1 - 1e-9 or abs(periods - round(periods)) > 1e-6:
        raise measure.MeasureError(f"the window holds {periods:.4f} periods, not a whole number")
    if t[0] > start or t[-1] < stop:
        raise measure.MeasureError("the waveform does not cover the window")
    n = int(round(periods)) * 400
    tu = start + (stop - start) * np.arange(n) / n
    vu = np.interp(tu, t, v)
    v_start, v_stop = np.interp([start, stop], t, v)
    vu = vu - (v_start + (v_stop - v_start) * (tu - start) / (stop - start))
    w = 2 * math.pi * f_half * (tu - start)
    return 2 * math.hypot(np.mean(vu * np.cos(w)), np.mean(vu * np.sin(w)))


def spur_dbc(kvco, dv_peak, f_offset):
    """Sideband of a sinusoidal control ripple of peak dv_peak on an
    oscillator of gain kvco (Hz/V), in dBc (narrow band)."""
    if not (kvco > 0 and f_offset > 0) or not dv_peak >= 0 or not math.isfinite(dv_peak):
        raise measure.MeasureError("needs a positive gain and offset and a finite ripple")
    if dv_peak == 0:
        return -400.0
    return 20 * math.log10(kvco * dv_peak / (2 * f_offset))


def point_deck(band, vc, f_expected=None):
    """The oscillator deck at one band and control voltage. With f_expected
    (Hz) the run lasts the start-up and the reading at SHORT of that
    frequency, not at the slowest corner's."""
    span = None
    if f_expected is not None:
        span = (decks.START_PERIODS + decks.READ_PERIODS + 1) / (SHORT * f_expected)
    return decks.oscillator(band, (vc,), span=span)


def chord(f_lo, f_hi, v_lo, v_hi, target):
    """Lock voltage and gain (Hz/V) on the chord through two points of a band,
    which must bracket target."""
    if not v_hi > v_lo:
        raise measure.MeasureError("the chord needs two distinct control voltages in order")
    kvco = (f_hi - f_lo) / (v_hi - v_lo)
    if not kvco > 0:
        raise measure.MeasureError(f"the band's frequency does not rise with vctrl ({kvco/1e6:.1f} MHz/V)")
    if not min(f_lo, f_hi) <= target <= max(f_lo, f_hi):
        raise measure.MeasureError(f"{target/1e9:.4f} GHz lies outside {f_lo/1e9:.4f}-{f_hi/1e9:.4f} GHz")
    return v_lo + (target - f_lo) / kvco, kvco


def lock_and_gain(frequency, vmid, log):
    """The band the calibration's search picks for TARGET, the lock voltage on
    it and the gain there (Hz/V): the search at vmid, then one more point on
    the chosen band, placed so that the chord's middle falls near the lock
    voltage (on a quadratic curve the chord's slope is the slope at its
    middle). frequency(band, vc, tag, f_expected) gives the ring's frequency;
    f_expected sizes its run."""
    seen = {}

    def at_vmid(band):
        if band not in seen:
            expected = FIRST_RATIO * decks.band_guess(band)
            if seen:
                ratio = min(f / decks.band_guess(b) for b, f in seen.items())
                expected = ratio * decks.band_guess(band) / BAND_SPREAD
            seen[band] = frequency(band, vmid, "search", expected)
        return seen[band]

    band, _ = tuning.band_walk(at_vmid, TARGET, FIRST_BAND)
    log("band search at vmid: " + ", ".join(f"band {b} {f/1e9:.4f} GHz" for b, f in sorted(seen.items())))

    f_mid = seen[band]
    k_guess = K_GUESS
    for tag in ("gain", "regain"):
        step = 2 * (TARGET - f_mid) / k_guess
        if abs(step) < CHORD_MIN:
            step = CHORD_MIN if TARGET >= f_mid else -CHORD_MIN
        v_other = vmid + step
        expected = f_mid + min(0.0, BAND_SPREAD * k_guess * step)
        f_other = frequency(band, v_other, tag, expected)
        (v_lo, f_lo), (v_hi, f_hi) = sorted([(vmid, f_mid), (v_other, f_other)])
        try:
            v_lock, kvco = chord(f_lo, f_hi, v_lo, v_hi, TARGET)
            break
        except measure.MeasureError:
            k_guess = max((f_other - f_mid) / step, K_GUESS / 4)
    else:
        raise measure.MeasureError(f"band {band}: no two points bracket {TARGET/1e9:.1f} GHz")
    log(f"band {band}: {f_mid/1e9:.4f} GHz at {vmid:.3f} V, {f_other/1e9:.4f} GHz at {v_other:.3f} V")
    return band, v_lock, kvco


def oscillator_gain(ctx, vmid, log):
    """lock_and_gain on the ring's transistors at ctx's corner."""

    def frequency(band, vc, tag, f_expected):
        path = ctx.deck(f"{tag}_b{band:02d}", point_deck(band, vc, f_expected))
        ctx.run(path)
        try:
            return float(oscbench.read_band(path, (vc,))[0])
        except measure.MeasureError as exc:
            # a short run that ended before the ring settled is run again at full length
            log(f"{path.name}: {exc}; run again at full length")
            ctx.run(ctx.deck(path.stem, point_deck(band, vc)))
            return float(oscbench.read_band(path, (vc,))[0])

    return lock_and_gain(frequency, vmid, log)


def ripple_deck(v_lock, vddl, nodeset=None):
    """pfd, cp_sampler, lpf and v2i with the ring's tail devices as its load,
    fed by the bias. refin and fdiv are aligned (a locked loop), each through
    50 Ohm with 100 ps edges, so the detector gives equal short UP and DN
    pulses. Ping-pong from the start (the first swap at 5 ns); every filter
    node starts at v_lock.

    Without nodeset the deck is the operating point alone, with 1 GOhm from
    every node to ground, and writes it to nodeset.txt: the bias's HBT finds
    no operating point in the whole deck otherwise. The run itself has
    1 TOhm, 2 pA on vctrl, nothing at 50 MHz."""
    code = decks.bits("t", RESET_CODE, 4)
    if nodeset is None:
        shunt, control = "1e9", ".control\nset num_threads=1\nop\nwrnodev nodeset.txt"
    else:
        half = vddl / 2
        shunt, control = "1e12", f""".include {nodeset}
.control
set num_threads=1
tran 20p {WINDOW[1] * 1e9:.1f}n 0 500p
wrdata ripple.txt v(vctrl) v(c1n)
meas tran up_width trig v(up) val={half:.4f} td={WINDOW[0]:g} rise=1 targ v(up) val={half:.4f} td={WINDOW[0]:g} fall=1
meas tran dn_width trig v(dn) val={half:.4f} td={WINDOW[0]:g} rise=1 targ v(dn) val={half:.4f} td={WINDOW[0]:g} fall=1"""
    return f"""
vdd vdd 0 {{vdd}}
vddl vddl 0 {{vddl}}
vsb sb_s 0 0
rsb sb_s sb 1k
xbias vdd vddl 0 sb ib_cp ib_v2i ib_ring ib_div ib_buf ib_c2c1 ib_c2c2 vlo vmid vhi bias
xd3 ib_ring ib_ring 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xd4 ib_div ib_div 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xd5 ib_buf ib_buf 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xd6 ib_c2c1 ib_c2c1 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xd7 ib_c2c2 ib_c2c2 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
vrefin refin_s 0 pulse(0 {{vddl}} 1n 100p 100p 4.9n 10n)
rrefin refin_s refin 50
vfdiv fdiv_s 0 pulse(0 {{vddl}} 1n 100p 100p 4.9n 10n)
rfdiv fdiv_s fdiv 50
rrst rst 0 1k
xpfd vddl 0 refin fdiv rst ref up dn late pfd
clate late 0 5f
cref ref 0 20f
{code}
vm1 m1_s 0 {{vddl}}
rm1 m1_s m1 1k
rm0 m0 0 1k
vps0 ps0_s 0 {{vddl}}
rps0 ps0_s ps0 1k
rps1 ps1 0 1k
xcps vdd vddl 0 ib_cp up dn t0 t1 t2 t3 ref m1 m0 ps1 ps0 vlo vmid vhi vctrl c1n cp_sampler
xlpf vctrl c1n 0 lpf
xv2i vdd 0 vctrl vmid ib_v2i ita itb v2i
* the ring's tail diodes and the gates of its three tail pairs
xta ita ita 0 0 sg13_hv_nmos w=8u l=1u ng=1 m=1
xtb itb itb 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xta1 vdd ita 0 0 sg13_hv_nmos w=96u l=1u ng=24 m=1
xta2 vdd ita 0 0 sg13_hv_nmos w=96u l=1u ng=24 m=1
xta3 vdd ita 0 0 sg13_hv_nmos w=96u l=1u ng=24 m=1
xtb1 vdd itb 0 0 sg13_hv_nmos w=24u l=1u ng=6 m=1
xtb2 vdd itb 0 0 sg13_hv_nmos w=24u l=1u ng=6 m=1
xtb3 vdd itb 0 0 sg13_hv_nmos w=24u l=1u ng=6 m=1
.ic v(vctrl)={v_lock:.4f} v(c1n)={v_lock:.4f} v(xcps.out)={v_lock:.4f} v(xcps.xsamp.csa)={v_lock:.4f} v(xcps.xsamp.csb)={v_lock:.4f}
* the detector starts idle: left to the operating point, up and dn sat near 0.64 V at tt and the
* first cycle held UP for 9 ns
.ic v(up)=0 v(dn)=0
* trtol is left at its default because trtol 20 moved the ff reading by 4 dB. Three mismatch
* samples read 2 to 90 uV at reltol 1e-3 and 29 to 74 uV at 1e-4, the run's numerical floor
* (-66 dBc or less at tt); 1e-3 takes half the CPU.
.options method=trap rshunt={shunt} reltol=1e-3 abstol=1e-12 vntol=1e-7
.save v(vctrl) v(c1n) v(up) v(dn)
{control}
.endc
"""


def nodeset_lines(folder):
    """The node voltages that wrnodev wrote to folder/nodeset.txt, as .nodeset
    lines in folder/nodeset.spice."""
    try:
        text = (folder / "nodeset.txt").read_text()
    except OSError as exc:
        raise measure.MeasureError(f"{folder}: no node voltages written: {exc}") from exc
    lines = [line.replace(".ic ", ".nodeset ", 1) for line in text.splitlines() if line.startswith(".ic ")]
    if not lines:
        raise measure.MeasureError(f"{folder}: the operating point wrote no node voltages")
    out = folder / "nodeset.spice"
    out.write_text("\n".join(lines) + "\n")
    return out


def ripple(ctx, v_lock):
    """The peak of vctrl's 50 MHz component (V), its drift over the window
    (V/s), and the detector's UP and DN pulse widths (s)."""
    guess = ctx.deck("ripple_op", ripple_deck(v_lock, ctx.vddl), levels=("cp_sampler",))
    ctx.run(guess)
    path = ctx.deck("ripple", ripple_deck(v_lock, ctx.vddl, nodeset_lines(guess.parent)), levels=("cp_sampler",))
    out = ctx.run(path)
    found = {}
    for line in out.splitlines():
        w = line.replace("=", " = ").split()
        if len(w) >= 3 and w[0] in ("up_width", "dn_width") and w[1] == "=":
            found[w[0]] = float(w[2])
    if set(found) != {"up_width", "dn_width"}:
        raise measure.MeasureError("the ripple run did not measure both pulse widths")
    cols = measure.read_columns(path.parent / "ripple.txt", ["vctrl", "c1n"])
    t, v = cols["time"], cols["vctrl"]
    peak = half_rate_peak(t, v, F_HALF, *WINDOW)
    ends = np.interp(WINDOW, t, v)
    drift = (ends[1] - ends[0]) / (WINDOW[1] - WINDOW[0])
    return peak, drift, found["up_width"], found["dn_width"]


def nominal_header(text):
    """The header with every model section that draws mismatch (a name ending
    in _mismatch) replaced by its plain section, and whether it drew any."""
    lines, found = [], 0
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib" and words[2].lower().endswith("_mismatch"):
            line = f"{words[0]} {words[1]} {words[2][:-len('_mismatch')]}"
            found += 1
        lines.append(line)
    if not any(re.match(r"(?i)\.lib\s+\S+\s+mos_", line) for line in lines):
        raise measure.MeasureError("the header loads no transistor models")
    return "\n".join(lines) + "\n", found > 0


def first_sample(seed_text):
    """Whether a run is the first sample of its draw (SIGNOFF_SEED). A run
    without a seed draws no mismatch and is not a sample."""
    if not seed_text:
        return False
    if not seed_text.isdigit() or int(seed_text) < 1:
        raise measure.MeasureError(f"SIGNOFF_SEED must be a positive whole number, not {seed_text!r}")
    return int(seed_text) % SAMPLE_BASE == 1


def run(ctx, log):
    """The bench at ctx's corner and sample: prints its figures."""
    vlo, vmid, vhi = pll.measure_presets(ctx)
    log(f"presets at {ctx.corner}: vlo {vlo:.3f} V, vmid {vmid:.3f} V, vhi {vhi:.3f} V (bias, schematic)")
    band, v_lock, kvco = oscillator_gain(ctx, vmid, log)
    log(f"run: oscillator at {ctx.corner} (ring, v2i, bias and the ring's three loads, schematic): "
        f"band {band}, lock at {v_lock:.3f} V, Kvco {kvco/1e6:.1f} MHz/V")
    peak, drift, up_w, dn_w = ripple(ctx, v_lock)
    log(f"run: ripple at {ctx.corner} (pfd, cp_sampler, lpf, v2i and bias, {ctx.view()}; trim {RESET_CODE}): "
        f"UP {up_w*1e12:.0f} ps, DN {dn_w*1e12:.0f} ps, vctrl drift {drift*1e-3:.2f} mV/us")
    print(f"kvco_mhz_per_v = {kvco/1e6:.2f}")
    print(f"dv_half_uv = {peak*1e6:.3f}")
    print(f"spur_50m_dbc = {spur_dbc(kvco, peak, F_HALF):.2f}")

    # The first sample of a draw runs the ripple deck once more without mismatch,
    # so that the drawn cell's own part shows beside the samples. A run without
    # mismatch already is that part.
    text, drew = nominal_header(ctx.header.read_text())
    if drew and not first_sample(os.environ.get("SIGNOFF_SEED", "")):
        return
    if drew:
        nominal = copy.copy(ctx)
        nominal.folder = ctx.folder / "nominal"
        nominal.folder.mkdir(parents=True, exist_ok=True)
        nominal.header = nominal.folder / "header.spice"
        nominal.header.write_text(text)
        peak, drift, up_w, dn_w = ripple(nominal, v_lock)
        log(f"run: ripple at {ctx.corner} without mismatch ({ctx.view()}; the sample's lock voltage and Kvco): "
            f"UP {up_w*1e12:.0f} ps, DN {dn_w*1e12:.0f} ps, vctrl drift {drift*1e-3:.2f} mV/us")
    print(f"dv_half_nominal_uv = {peak*1e6:.3f}")
    print(f"spur_50m_nominal_dbc = {spur_dbc(kvco, peak, F_HALF):.2f}")


def main():
    ap = argparse.ArgumentParser(description="Bench sampler: the spur at half the reference from the two paths' mismatch")
    ap.add_argument("--corner", help="outside signoff: the locked corner to run")
    args = ap.parse_args()
    start = time.time()
    ctx = benchenv.Context(args.corner)
    run(ctx, print)
    print(spicerun.cost_line("sampler", ctx.corner, time.time() - start))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as exc:      # a bench that can't finish must fail, never print a partial pass
        print(f"sampler bench failed: {type(exc).__name__}: {exc}", file=sys.stderr)
        sys.exit(1)

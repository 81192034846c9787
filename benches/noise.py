#!/usr/bin/env python3
import argparse
import collections
import concurrent.futures
import math
import sys
import threading
import time

import numpy as np

import benchenv
import leakmeas
import noisemeas
import oscbench
import pll
import spicerun
import tuning

sys.path.insert(0, str(benchenv.ROOT / "model"))
import loop as loopmodel  # noqa: E402

TARGETS = (16, 32)
F_REF = 100e6
KVCO_SPAN = 0.1         # V either side of the lock voltage
DIVIDER_JITTER = 0.5e-12  # s rms an edge, divider and detector together: assumed, not simulated
REPORT_AT = (100e3, 300e3, 1e6, 3e6, 10e6, 50e6)
FIRST_BAND = 16         # every band walk starts here


def run_all(ctx, paths, serial):
    if serial:
        return [ctx.run(p) for p in paths]
    return ctx.run_many(paths)


def frequencies(ctx, name, band, vcs, slowest=None):
    """The ring's settled frequency (Hz) at each control voltage of one band."""
    path = ctx.deck(name, noisemeas.frequency_deck(band, vcs, slowest))
    ctx.run(path)
    return noisemeas.read_frequencies(path.parent, vcs)


class BandSearch:
    """Each band's frequency at vmid, run once for every target that asks, on
    the oscillator decks of the other benches (early stops, and from 90 C up
    the nodeset with the HBTs off)."""

    def __init__(self, ctx, vmid):
        self.ctx, self.vmid = ctx, vmid
        self.found = {}
        self.locks = collections.defaultdict(threading.Lock)
        self.guard = threading.Lock()

    def __call__(self, band):
        with self.guard:
            lock = self.locks[band]
        with lock:
            if band not in self.found:
                curves, _ = oscbench.measure_bands(self.ctx, [band], (self.vmid,), tag="search")
                self.found[band] = float(curves[band][0])
        return self.found[band]


def lock_band(ctx, n, presets, search, log):
    """Band the calibration's search picks for N, its trim code, the lock
    voltage and Kvco/N from two control voltages either side of it."""
    vlo, vmid, vhi = presets
    target = n * F_REF
    searched = {}

    def f_at_vmid(b):
        searched[b] = search(b)
        return searched[b]

    band, asked = tuning.band_walk(f_at_vmid, target, FIRST_BAND)
    log(f"  N {n}: band search at vmid: " + ", ".join(f"{b}: {f/1e9:.3f}" for b, f in sorted(asked.items())) + " GHz")
    # once the band is known, its runs are sized from its frequency at vmid
    slowest = 0.8 * searched[band]
    ends = frequencies(ctx, f"ends{n}", band, (vlo, vhi), slowest)
    fs = np.array([ends[0], searched[band], ends[1]])
    if not fs[0] <= target <= fs[-1]:
        raise pll.BenchError(f"band {band} does not reach {target/1e9} GHz between vlo and vhi")
    code = tuning.rtl_trim_code(fs[0], fs[-1], n)
    v_lock, _ = tuning.lock_point(presets, fs, target)
    around = (v_lock - KVCO_SPAN, v_lock + KVCO_SPAN)
    f_lo, f_hi = frequencies(ctx, f"kvco{n}", band, around, slowest)
    kvco = (f_hi - f_lo) / (2 * KVCO_SPAN)
    if not kvco > 0:
        raise pll.BenchError(f"band {band}: the frequency does not rise around {v_lock:.3f} V")
    f_lock = 0.5 * (f_lo + f_hi)
    log(f"  N {n}: band {band}, {fs[0]/1e9:.4f} / {fs[1]/1e9:.4f} / {fs[2]/1e9:.4f} GHz at vlo / vmid / vhi, "
        f"trim {code}, lock {v_lock:.3f} V, Kvco {kvco/1e6:.1f} MHz/V from {around[0]:.3f} and {around[1]:.3f} V")
    return band, code, v_lock, kvco, f_lock


def ring_and_pump(ctx, n, band, code, v_lock, f_lock, serial):
    """The kick transient, the ring's .noise and the pump's .noise at lock."""
    body, plan = noisemeas.kick_deck(band, v_lock, f_lock)
    kick = ctx.deck(f"kick{n}", body)
    ring = ctx.deck(f"ringnoise{n}", noisemeas.noise_deck(band, v_lock))
    pump = ctx.deck(f"pumpnoise{n}", noisemeas.pump_noise_deck(code, v_lock))
    _, ring_text, _ = run_all(ctx, [kick, ring, pump], serial)
    kicks = noisemeas.read_kicks(kick.parent / "kick.txt", plan)
    noise = noisemeas.read_ring_noise(ring.parent, ring_text)
    fp, (s_pump,) = noisemeas.spectrum(pump.parent / "pump.txt")
    return kicks, noise, (fp, s_pump)


def budget(ctx, n, measured, blocks, log):
    """Closes the loop on one target's sources, logs each source's share and
    writes phase_noise_N.csv; returns the jitter (s)."""
    band, code, v_lock, kvco, f_lock, kicks, noise, (fp, s_pump) = measured
    icp, (r, c1, c2, cs, ron), t_on, (ff, s_res_i) = blocks
    f_out = n * F_REF
    lp = loopmodel.Loop(icp=icp[code], kvco_n=kvco / n, r=r, c1=c1, c2=c2, cs=cs, ron=ron)
    fc, pm, bw = lp.figures()
    f = loopmodel.offsets()
    t_ref = 1 / F_REF
    kt = noisemeas.BOLTZMANN * (ctx.temp + 273.15)

    ring = noisemeas.ring_phase_noise(f, kicks, noise)
    pump = noisemeas.loglog(f, fp, s_pump) * t_on / t_ref
    resistor = noisemeas.loglog(f, ff, s_res_i) * r ** 2
    timing = {"sampler kT/C": np.full_like(f, 2 * kt * cs * t_ref / icp[code] ** 2),
              "divider and detector (assumed)": np.full_like(f, 2 * DIVIDER_JITTER ** 2 * t_ref)}
    parts = loopmodel.output_phase_noise(lp, f, n, vco=ring, pump=pump, resistor=resistor, timing=timing)
    total = sum(parts.values())
    jit = loopmodel.jitter(f, total, f_out)

    checks = noisemeas.hand_checks(noise, ctx.vdd, ctx.temp)
    gamma_rms = kicks["s_rms"] * kicks["qmax"]
    gamma_dc = abs(kicks["a0"]) * kicks["qmax"]
    log(f"  N {n}: loop Icp {icp[code]*1e6:.1f} uA, Kvco/N {kvco/n/1e6:.2f} MHz/V: fc {fc/1e6:.2f} MHz, "
        f"PM {pm:.1f} deg, bw {bw/1e6:.2f} MHz (model/loop.py)")
    log(f"  N {n}: ring at {kicks['f0']/1e9:.4f} GHz: Gamma_rms {gamma_rms:.3f}, Gamma_dc {gamma_dc:.3f}, "
        f"qmax {kicks['qmax']*1e15:.1f} fC (C {kicks['cap']*1e15:.0f} fF, swing {kicks['amplitude']*1e3:.0f} mV), "
        f"large kicks off the small by {100*kicks['linear_dev']:.1f} % of the rms (rms of four)")
    log(f"  N {n}: tuning sensitivity {kicks['sens_a']/1e12:.2f} MHz/uA into ita, "
        f"{kicks['sens_b']/1e12:.2f} MHz/uA into itb")
    log(f"  N {n}: hand checks at 100 MHz (.noise over hand figure): "
        + ", ".join(f"{k} {v:.2f}" for k, v in checks.items()))
    for name, ratio in checks.items():
        if not 0.25 < ratio < 4:
            raise pll.BenchError(f"{name}: .noise is {ratio:.2f} of the hand figure; the device's noise can't be trusted")
    if kicks["linear_dev"] > 0.2:
        raise pll.BenchError("the large kicks are out of the linear range of the small ones")

    open_ring = sum(ring.values())
    k = [int(np.argmin(np.abs(f - x))) for x in REPORT_AT]
    log(f"  N {n}: free ring L(f) dBc/Hz " + " ".join(f"{f[i]/1e6:g}M {10*math.log10(open_ring[i]/2):.1f}" for i in k))
    log(f"  N {n}: locked L(f) dBc/Hz by source at " + " ".join(f"{x/1e6:g}" for x in REPORT_AT) + " MHz, and jitter")
    for name, s in list(parts.items()) + [("total", total)]:
        j = loopmodel.jitter(f, s, f_out)
        log(f"    {name:32s} " + " ".join(f"{10*math.log10(max(s[i], 1e-30)/2):7.1f}" for i in k)
            + f"   {j*1e12:6.3f} ps ({100*(j/jit)**2:5.1f} %)")
    with open(ctx.folder / f"phase_noise_{n}.csv", "w") as out:
        names = list(parts)
        out.write("offset_hz," + ",".join(name.replace(",", "") for name in names) + ",total\n")
        for i in range(f.size):
            out.write(f"{f[i]:.6e}," + ",".join(f"{parts[name][i]:.6e}" for name in names) + f",{total[i]:.6e}\n")
    return jit


def worst(jitters):
    """The target with the largest jitter, and that jitter."""
    if not jitters:
        raise pll.BenchError("no jitter to compare")
    n = max(jitters, key=jitters.get)
    return n, jitters[n]


def main():
    ap = argparse.ArgumentParser(description='Bench noise: the integrated jitter at 1.6 and 3.2 GHz, an estimate')
    ap.add_argument("--corner", help="outside signoff: the locked corner to run")
    ap.add_argument("--serial", action="store_true", help="one ngspice at a time (a shared machine)")
    args = ap.parse_args()
    start = time.time()
    ctx = benchenv.Context(args.corner)
    log = print

    presets = pll.measure_presets(ctx)
    vlo, vmid, vhi = presets
    icp, _, _ = pll.measure_pump(ctx, vmid)
    r, c1, c2 = pll.measure_filter(ctx, vmid)
    csa, csb, ron, _ = leakmeas.sampling_caps(ctx, vmid)
    cs = (csa + csb) / 2
    log(f"noise at {ctx.corner}: presets {vlo:.3f} / {vmid:.3f} / {vhi:.3f} V, filter R {r/1e3:.2f} kOhm, "
        f"C1 {c1*1e12:.2f} pF, C2 {c2*1e12:.3f} pF, Cs {cs*1e15:.0f} fF, Ron {ron:.0f} Ohm (schematic)")

    on_text, res_text = run_all(ctx, [ctx.deck("pumpon", noisemeas.pump_on_deck(vmid, ctx.vdd)),
                                      ctx.deck("filternoise", noisemeas.filter_noise_deck(vmid))], args.serial)
    t_up, t_dn = noisemeas.read_on_time(on_text)
    t_on = 0.5 * (t_up + t_dn)
    ff, (s_res_i,) = noisemeas.spectrum(ctx.folder / "filternoise" / "filter.txt")
    kt4 = 4 * noisemeas.BOLTZMANN * (ctx.temp + 273.15)
    k100 = int(np.argmin(np.abs(np.log(ff / 1e6))))
    res_check = s_res_i[k100] * r / kt4
    log(f"pump switches on {t_up*1e12:.0f} ps (UP) and {t_dn*1e12:.0f} ps (DN) a cycle in lock (pfd and cp, schematic)")
    log(f"filter resistor .noise at 1 MHz over 4kTR: {res_check:.3f}")
    if not 0.8 < res_check < 1.25:
        raise pll.BenchError("the filter resistor's .noise is not 4kTR")

    search = BandSearch(ctx, vmid)

    def one(n):
        band, code, v_lock, kvco, f_lock = lock_band(ctx, n, presets, search, log)
        kicks, noise, pump = ring_and_pump(ctx, n, band, code, v_lock, f_lock, args.serial)
        return (band, code, v_lock, kvco, f_lock, kicks, noise, pump)

    if args.serial:
        measured = [one(n) for n in TARGETS]
    else:
        with concurrent.futures.ThreadPoolExecutor(len(TARGETS)) as pool:
            measured = list(pool.map(one, TARGETS))

    blocks = (icp, (r, c1, c2, cs, ron), t_on, (ff, s_res_i))
    jitters = {n: budget(ctx, n, m, blocks, log) for n, m in zip(TARGETS, measured)}
    print(f"run: noise at {ctx.corner}, an estimate from the ring's impulse sensitivity and .noise of ring, "
          f"pump and filter (schematic), closed through model/loop.py; divider and detector jitter "
          f"assumed {DIVIDER_JITTER*1e12:.1f} ps an edge, not simulated; reference taken as clean")
    for n in TARGETS:
        print(f"  jitter 100 kHz-50 MHz at {n * F_REF / 1e9:.1f} GHz: {jitters[n]*1e12:.3f} ps")
    print(f"jitter_ps = {worst(jitters)[1]*1e12:.4f}")
    print(spicerun.cost_line("noise", ctx.corner, time.time() - start))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as exc:      # a bench that can't finish must fail, never print a partial pass
        print(f"noise bench failed: {type(exc).__name__}: {exc}", file=sys.stderr)
        sys.exit(1)

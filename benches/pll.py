#!/usr/bin/env python3
import argparse
import concurrent.futures
import math
import sys
import time

import numpy as np

import benchenv
import decks
import ladder
import leakmeas
import modelmeas
import modelrun
import oscbench
import spicerun
import tuning
import tunestep
import wakemeas

sys.path.insert(0, str(benchenv.ROOT / "model"))
import loop as loopmodel  # noqa: E402

ICP_NOMINAL = 48e-6
KVCO_N_NOMINAL = 13.3e6
TARGET_GAIN = ICP_NOMINAL * KVCO_N_NOMINAL     # Icp Kvco/N the trim aims at (A Hz/V)


class BenchError(RuntimeError):
    pass


def measure_presets(ctx):
    out = ctx.run(ctx.deck("presets", decks.presets()))
    for line in out.splitlines():
        w = line.split()
        if len(w) == 4 and w[0] == "presets":
            return tuple(float(x) for x in w[1:])
    raise BenchError("the presets run printed no presets")


def measure_pump(ctx, vout):
    """Icp (A) at every code: the mean of UP's and DN's magnitudes, and both."""
    out = ctx.run(ctx.deck("pump", decks.pump_codes(vout, ctx.vddl)))
    up, dn = {}, {}
    for line in out.splitlines():
        w = line.split()
        if len(w) == 4 and w[0] == "pump":
            code, upon, cur = int(w[1]), int(w[2]), float(w[3])
            (up if upon else dn)[code] = cur
    if len(up) != 16 or len(dn) != 16:
        raise BenchError("the pump run did not give all 16 codes both ways")
    # ngspice's i(vout) flows from the source's + node (out's side) through it:
    # UP pushes current into out and so through the source (positive), DN pulls
    # it back (negative)
    iup = np.array([up[k] for k in range(16)])
    idn = np.array([-dn[k] for k in range(16)])
    if np.any(iup <= 0) or np.any(idn <= 0):
        raise BenchError("a pump code gave current of the wrong sign")
    return (iup + idn) / 2, iup, idn


def measure_filter(ctx, vbias):
    out = ctx.run(ctx.deck("filter", decks.filter_ac(vbias)))
    y = {}
    for line in out.splitlines():
        w = line.split()
        if len(w) == 4 and w[0] == "yac":
            y[float(w[1])] = complex(float(w[2]), float(w[3]))
    if set(y) != {1e3, 1e9}:
        raise BenchError("the filter run did not give both frequencies")
    # admittance into the filter is -i(vac) (current out of the source's + node)
    ylo, yhi = -y[1e3], -y[1e9]
    c2 = yhi.imag / (2 * math.pi * 1e9)
    r = 1 / yhi.real
    c1 = ylo.imag / (2 * math.pi * 1e3) - c2
    return r, c1, c2


def late_flag_misses(ctx, log):
    """Cases of the late flag read wrong: it must be set for an error of either
    sign of 1.3 ns and 4 ns, and clear for 0.7 ns and 0.5 ns either way and in lock."""
    out = ctx.run(ctx.deck("late", decks.late_flag()))
    seen = {}
    for line in out.splitlines():
        w = line.split()
        if len(w) == 3 and w[0] == "late":
            seen[int(w[1])] = float(w[2])
    if len(seen) != len(decks.LATE_CASES):
        raise BenchError("the late-flag run did not give every case")
    misses = 0
    for k, (name, _, _, want) in enumerate(decks.LATE_CASES):
        got = 1 if seen[k] > ctx.vddl / 2 else 0
        misses += got != want
        log(f"  late flag, fdiv {name}: {got} (want {want})")
    return misses


def loop_over_bands(curves, vcs, icp, r, c1, c2, cs, ron, log, cout=0.0, delays=None):
    """Every band and N whose target lies between vlo and vhi on that band, at
    every trim code the logic can pick from its counts at vlo and vhi: the loop
    figures at the local slope where it locks, with the tuning path's delay
    at the lock voltage (delays, {vctrl: s}, straight between the points
    measured). The code that the ratio of the measured currents would pick is
    logged where it differs."""
    rows = []
    for b in sorted(curves):
        fs = curves[b]           # at vlo, vmid, vhi
        for n, target in tuning.targets():
            if not fs[0] <= target <= fs[-1]:
                continue
            v, slope = tuning.lock_point(vcs, fs, target)
            chord = (fs[-1] - fs[0]) / (vcs[-1] - vcs[0])
            by_ratio = tuning.trim_code(icp, chord / n, TARGET_GAIN)
            codes = tuning.rtl_trim_codes(fs[0], fs[-1], n)
            lag = delay_at(delays, v) if delays else 0.0
            for code in codes:
                lp = loopmodel.Loop(icp=icp[code], kvco_n=slope / n, r=r, c1=c1, c2=c2, cs=cs, ron=ron, cout=cout,
                                    tune_tau=tunestep.tau(lag))
                fc, pm, bw = lp.figures()
                rows.append((b, n, v, slope / n, code, icp[code], fc, pm, bw))
                log(f"  band {b:2d} N {n}: lock {v:.3f} V, Kvco/N {slope/n/1e6:6.2f} MHz/V, trim {code:2d} "
                    f"({icp[code]*1e6:5.1f} uA), delay {lag*1e9:.2f} ns, fc {fc/1e6:.2f} MHz, PM {pm:.1f} deg, "
                    f"bw {bw/1e6:.2f} MHz")
            if by_ratio not in codes:
                log(f"  band {b:2d} N {n}: the logic picks trim {'/'.join(str(c) for c in codes)} from its counts, "
                    f"the ratio of the currents would pick {by_ratio}")
    if not rows:
        raise BenchError("no band reaches any target between vlo and vhi")
    return rows


def delay_at(delays, v):
    """The tuning path's delay at vctrl v from {vctrl: delay}, straight
    between the points measured and held beyond them."""
    vs = sorted(delays)
    return float(np.interp(v, vs, [delays[x] for x in vs]))


def picked_bands(curves):
    """{N: band} as the calibration picks them: the band search at vmid,
    then one band on where the target lies outside that band's vlo to vhi."""
    out = {}
    for n, target in tuning.targets():
        b, _ = tuning.band_search(lambda k: curves[k][1], target)
        if not curves[b][0] <= target <= curves[b][-1]:
            b = b + 1 if target > curves[b][-1] else b - 1
        if not 0 <= b <= 31 or not curves[b][0] <= target <= curves[b][-1]:
            raise BenchError(f"N {n}: no band reaches {target / 1e9:.1f} GHz between vlo and vhi")
        out[n] = b
    return out


# Measured at all five N, the middle three lay within the two ends' range or
# 0.2 ns of it at every corner, and the five pairs of runs overran the benches'
# time-outs when run side by side with the rest of the sign-off run.
DELAY_N = (16, 32)


def tuning_delays(ctx, curves, vcs, log, tag="tune"):
    """The tuning path's delay at the band the calibration picks for each N
    of DELAY_N, at its lock voltage: {vctrl: delay (s)}."""
    points = {}
    for n, b in picked_bands(curves).items():
        if n not in DELAY_N:
            continue
        v, _ = tuning.lock_point(vcs, curves[b], n * tuning.F_REF)
        points[n] = (b, v)
    found = tunestep.measure_delays(ctx, points, tag)
    for n, (b, v) in points.items():
        d = found[n]
        log(f"  tuning path at N {n}, band {b}, {v:.3f} V: delay {d['delay_s'] * 1e9:.2f} ns, Kvco "
            f"{d['kvco'] / 1e6:.0f} MHz/V; normalised response " + ", ".join(
                f"{x * 1e9:.0f} ns {y:.3f}" for x, y in zip(tunestep.SHOWN_AT, d["shown"]))
            + f" (ring, v2i, bias and the ring's loads, vctrl stepped {tunestep.STEP_V * 1e3:.0f} mV each way; schematic)")
    return {points[n][1]: found[n]["delay_s"] for n in points}


def model_delay(ctx, band, vcs, fs, n, log):
    """The model's tune_tau_s: each of two equal poles for the tuning path's
    delay at band and the lock voltage of N = n."""
    v, _ = tuning.lock_point(vcs, fs, n * tuning.F_REF)
    d = tunestep.measure_delays(ctx, {n: (band, v)}, "tune_model")[n]
    log(f"tuning path for the model at band {band}, {v:.3f} V: delay {d['delay_s'] * 1e9:.2f} ns, "
        f"Kvco {d['kvco'] / 1e6:.0f} MHz/V (schematic)")
    return tunestep.tau(d["delay_s"])


def lock_code(curves, vcs):
    """The trim code the logic picks most often over every band and N that
    locks between vlo and vhi (the lower of a tie)."""
    count = {}
    for b in sorted(curves):
        fs = curves[b]
        for n, target in tuning.targets():
            if fs[0] <= target <= fs[-1]:
                for code in tuning.rtl_trim_codes(fs[0], fs[-1], n):
                    count[code] = count.get(code, 0) + 1
    if not count:
        raise BenchError("no band reaches any target between vlo and vhi")
    return min(count, key=lambda code: (-count[code], code))


def drawn_pump(ctx, icp_dc, v_lock, code, log, tag="ladder"):
    """The pump's gain where the loop sits, read on the cells as ctx gives
    them (the extracted cp_sampler when it is drawn): the ladder of net charge
    against phase error at code and v_lock. Every code's DC current is scaled
    by the ladder's slope over the DC current at that code. Returns the
    scaled currents and the ladder (ladder.measure_ladder)."""
    found = ladder.measure_ladder(ctx, v_lock, code, tag=tag)
    log(f"ladder at {ctx.corner}, code {code}, vctrl held at {v_lock:.3f} V (pfd and cp_sampler, {ctx.view()}); "
        f"swap {found['swap'] * 1e9:.2f} ns after the edge pair, each cycle read from {found['reading'] * 1e9:+.0f} ns"
        + ("" if found["reading"] == ladder.EARLY else ", with the next pulse's coupled charge in it") + ":")
    for e, q, step in found["rows"]:
        chord = f", {found['chords'][e] * 1e6:.1f} uA" if e else ""
        log(f"  fdiv {e * 1e12:+5.0f} ps: {q * 1e15:+8.3f} fC, {step * 1e15:+8.3f} fC beside the aligned cycles{chord}")
    scale = found["slope"] / icp_dc[code]
    log(f"ladder slope within +-{ladder.SLOPE_SPAN * 1e12:.0f} ps {found['slope'] * 1e6:.2f} uA, "
        f"{scale:.3f} times the schematic cp's DC current at code {code} ({icp_dc[code] * 1e6:.1f} uA); "
        f"the two signs differ by at most {100 * found['odd']:.2f} % of the slope's charge from "
        f"{ladder.ODD_FROM * 1e12:.0f} ps, {found['floor'] * 1e15:.3f} fC below")
    log(f"sampling capacitors as they share: CsA {found['csa'] * 1e15:.1f} fF, CsB {found['csb'] * 1e15:.1f} fF, "
        f"cell's own on vctrl {found['wire'] * 1e15:.1f} fF; share switch {found['ron']:.0f} Ohm "
        f"(vctrl stepped {ladder.STEP_V * 1e3:.0f} mV, {ctx.view()})")
    log(f"pump's output node keeps {100 * found['carry']:.1f} % of a cycle's charge for the next path "
        f"({output_cap(found) * 1e15:.0f} fF beside the mean Cs; {found['output'] * 1e15:.0f} fF from vctrl's step)")
    found["shape"] = ladder.pump_shape(found["rows"], found["slope"], icp_dc[code])
    log("pump's current into a lone pulse as a share of the slope, from "
        + ", ".join(f"{t * 1e12:.0f} ps {x:.3f}" for t, x in zip(ladder.SHAPE_EDGES, found["shape"])))
    return icp_dc * scale, found


def output_cap(found):
    """The pump's output node (F) that keeps found's carry of the charge when
    it shares with a sampling capacitor of their mean."""
    return found["carry"] / (1 - found["carry"]) * (found["csa"] + found["csb"]) / 2


def drawn_offset(measured, found, icp, code, log):
    """The model's offset charges with the drawn cell's aligned charge at the
    ladder's voltage in place of the schematic pump's at vmid, brought to the
    offset's code by the ratio of the currents; vlo and vhi keep their
    difference from vmid (the mirror's output resistance, which the wire does
    not change)."""
    aligned = np.array(found["aligned"])
    q = float(np.mean(aligned)) * icp[modelmeas.TRIM_CODE] / icp[code]
    shift = q - measured["q_offset_vmid"]
    log(f"pump offset charge on the drawn cell {q * 1e15:+.3f} fC at code {modelmeas.TRIM_CODE} "
        f"(aligned cycles {aligned.min() * 1e15:+.3f} to {aligned.max() * 1e15:+.3f} fC at code {code}); "
        f"the model's offsets move by {shift * 1e15:+.3f} fC")
    return dict(measured, **{name: measured[name] + shift for name in ("q_offset_vlo", "q_offset_vmid", "q_offset_vhi")})


def model_blocks(ctx, presets, ron, log, leak_pa=None):
    """The real-number model's parameters that the blocks give at this corner
    besides presets, pump, filter and bands (modelrun.MEASURED): detector,
    divider, preset and pump offset (modelmeas), the sampler's Ron and the
    standby leakage into the held filter (leak_pa, pA, when the caller has
    already run it)."""
    measured = modelmeas.measure(ctx, presets, log)
    if leak_pa is None:
        leak_pa, _ = leakmeas.standby_leak_pa(ctx, *presets)
    log(f"model blocks at {ctx.corner}: standby leakage {leak_pa:.2f} pA at {ctx.temp:g} C, worst of the presets "
        f"(bias and cp_sampler, {ctx.view()})")
    return dict(measured, ron=ron, leak_a=leak_pa * 1e-12)


def log_params(params, path, log):
    """Write the model's parameter file and log its measured scalars."""
    modelrun.write_params(params, path)
    names = ("r", "c1", "c2", "cs", "vlo", "vmid", "vhi") + modelrun.MEASURED + tuple(
        f"pump_shape_{k}" for k in range(len(modelrun.SHAPE_TIMES_S)))
    log("model parameters (" + str(path.name) + "): " + ", ".join(f"{n} {params[n]:.4g}" for n in names))


def blocks(ctx, log):
    vlo, vmid, vhi = measure_presets(ctx)
    log(f"presets at {ctx.corner}: vlo {vlo:.3f} V, vmid {vmid:.3f} V, vhi {vhi:.3f} V (bias, schematic)")
    vcs = (vlo, vmid, vhi)     # the lock range the calibration allows
    icp_dc, iup, idn = measure_pump(ctx, vmid)
    log("pump codes (uA, mean of UP and DN at vmid): " + " ".join(f"{x*1e6:.1f}" for x in icp_dc) + " (cp, schematic)")
    log(f"pump UP/DN mismatch worst {100*np.max(np.abs(iup-idn)/icp_dc):.2f} % (cp, schematic)")
    r, c1, c2 = measure_filter(ctx, vmid)
    log(f"filter: R {r/1e3:.2f} kOhm, C1 {c1*1e12:.2f} pF, C2 {c2*1e12:.3f} pF (lpf, schematic)")
    csa, csb, ron_schematic, ron_pump = leakmeas.sampling_caps(ctx, vmid)
    log(f"sampler alone: CsA {csa*1e15:.1f} fF, CsB {csb*1e15:.1f} fF, Ron share side {ron_schematic:.0f} Ohm, "
        f"pump side {ron_pump:.0f} Ohm (sampler, schematic)")
    curves, _ = oscbench.measure_bands(ctx, list(range(32)), vcs, tag="blk")
    code = lock_code(curves, vcs)
    # the ladder is one long run: the step runs go beside it
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        delay_job = pool.submit(tuning_delays, ctx, curves, vcs, log)
        icp, found = drawn_pump(ctx, icp_dc, vmid, code, log)
        delays = delay_job.result()
    cs, ron = (found["csa"] + found["csb"]) / 2, found["ron"]
    rows = loop_over_bands(curves, vcs, icp, r, c1, c2, cs, ron, log, output_cap(found), delays)
    codes = [row[4] for row in rows]
    if 0 in codes or 15 in codes:
        log("  note: a trim code sits at an end of its range")
    misses = late_flag_misses(ctx, log)
    model = drawn_offset(model_blocks(ctx, (vlo, vmid, vhi), ron, log), found, icp, code, log)
    # the model's ring takes the longest delay measured, one for every band
    model["tune_tau_s"] = tunestep.tau(max(delays.values()))
    return dict(presets=(vlo, vmid, vhi), vcs=vcs, icp=icp, filter=(r, c1, c2, cs), ron=ron, curves=curves, rows=rows,
                late_misses=misses, model=model, shape=found["shape"], delays=delays)


def standby(ctx, log):
    """At the bench's temperature (105 C under signoff): the held filter's
    leakage with cp_sampler in standby, then the model's wake after 10 ms of it."""
    vlo, vmid, vhi = measure_presets(ctx)
    worst, table = leakmeas.standby_leak_pa(ctx, vlo, vmid, vhi)
    for v, (into_vctrl, into_c1n, total) in sorted(table.items()):
        log(f"  standby leakage at {v:.3f} V: {into_vctrl:.2f} pA into vctrl, {into_c1n:.2f} pA into c1n, {total:.2f} pA in all")
    print(f"run: standby leakage at {ctx.corner}, {ctx.temp:g} C (cp_sampler in standby, filter nodes forced, DC; {ctx.view()})")
    print(f"leak_pa = {worst:.3f}")
    params, codes = held_codes(ctx, log, (vlo, vmid, vhi), worst)
    ring_wake = standby_wake(ctx, log, params, codes)
    wake = modelrun.relock_us(params, ctx.folder / "model_relock", worst * 1e-12, ring_wake, workers=benchenv.jobs(),
                              codes=codes)
    for row in wake["cases"]:
        log(f"  model wake, M {row['m']}, ring phase at the release {row['phase']}/16: first error {row['first_error_ps']:.0f} ps, "
            f"droop {row['droop_mv']:.1f} mV, within 100 ppm after {row['relock_us']:.3f} us")
    print(f"run: wake at {ctx.corner}, {ctx.temp:g} C after 10 ms of standby with that leakage "
          f"(real-number model around the RTL, parameters from the block benches, {ctx.view()})")
    worst_case = max(wake["cases"], key=lambda row: abs(row["first_error_ps"]) / half_ring_period_ps(row["m"]))
    realigned = divider_realigned(wake["cases"])
    log(f"  divider release: worst first compared error {worst_case['first_error_ps']:.0f} ps at M {worst_case['m']} "
        f"(half a ring period {half_ring_period_ps(worst_case['m']):.1f} ps): "
        + ("realigned" if realigned else "not realigned"))
    # the row reads leakage from the extracted cell with the divider realigned; otherwise the
    # relock time goes by another name
    extracted = benchenv.drawn_cell_extracted(ctx.netlist.read_text())
    print(f"{relock_figure(extracted, realigned)} = {wake['relock_us']:.3f}")


def half_ring_period_ps(m):
    return 1e12 / (2 * 4 * m * 100e6)


def divider_realigned(cases):
    """Whether every wake case's first compared error lies within half a ring
    period of the reference edge (inside the late flag's threshold too)."""
    if not cases:
        raise BenchError("the model's wake gave no case")
    return all(abs(row["first_error_ps"]) <= half_ring_period_ps(row["m"]) for row in cases)


def relock_figure(extracted, realigned):
    """The name of the model's relock after standby: the row's own name only
    when the leakage came from the extracted cell and the divider was realigned."""
    if not extracted:
        return "relock_schematic_us"
    return "relock_us" if realigned else "relock_unaligned_us"


def wake_estimate(ctx, band, vc, tag="wake"):
    """The ring's wake from standby at one band and held control voltage:
    bias, v2i and the still ring from their standby operating point (the wake
    run), and the ring's sensitivities to its two tail currents at that band
    and voltage (three oscillator points), all four decks side by side."""
    cells = ctx.netlist.read_text()
    still, still_meters = wakemeas.metered_ring(cells, still=True)
    metered, meters = wakemeas.metered_ring(cells, still=False)
    body = wakemeas.wake_deck(still, still_meters, band, vc)
    off = decks.bipolar_devices(cells, body) if ctx.temp >= oscbench.NODESET_BELOW else ()
    paths = [ctx.deck(tag, wakemeas.wake_deck(still, still_meters, band, vc, off))]
    oscillator = decks.oscillator(band, (vc,), span=wakemeas.SPAN_S)
    for probe, value in (("none", ("ita", 0.0)), ("a", ("ita", wakemeas.PROBE_A)), ("b", ("itb", wakemeas.PROBE_B))):
        paths.append(ctx.deck(f"{tag}_{probe}", wakemeas.sensitivity_deck(oscillator, metered, meters, value)))
    ctx.run_many(paths, allow=(decks.EDGE_NOT_YET,))
    cols = wakemeas.read_wake(paths[0].parent / "wake.txt")
    base, probe_a, probe_b = (wakemeas.read_point(p.parent / "osc_0.txt") for p in paths[1:])
    sens = wakemeas.sensitivities(base, probe_a, probe_b)
    currents = wakemeas.wake_currents(cols)
    return dict(band=band, vctrl=vc, cols=cols, currents=currents, f0=base[0], sens=sens,
                ppm=wakemeas.error_ppm(currents, sens[0], sens[1], base[0]))


def standby_wake(ctx, log, params, codes):
    """The ring's wake at the held codes of M = 4, its two rows, the standby
    power of bias, v2i and the stopped ring, and the wake as the model takes
    it. The tails' wake does not depend on the band, and the ring's
    sensitivities as a share of its frequency differ by a few percent between
    1.6 and 3.2 GHz, so the cheapest band stands for all."""
    band = codes[4][0]
    fs = (params[f"f_vlo_{band}"], params[f"f_vmid_{band}"], params[f"f_vhi_{band}"])
    vc, _ = tuning.lock_point((params["vlo"], params["vmid"], params["vhi"]), fs, 16 * tuning.F_REF)
    w = wake_estimate(ctx, band, vc)
    wait = wakemeas.rtl_wake_wait((benchenv.ROOT / "rtl" / "euclase_logic.sv").read_text())
    release = wait / tuning.F_REF
    t, ppm = w["currents"]["t"], w["ppm"]
    at_release = wakemeas.at_time(t, ppm, release)
    steps = wakemeas.node_steps(w["cols"], release)
    start = wakemeas.start_time(w["currents"])
    within = wakemeas.settled_time(t, ppm, 100.0)
    table = [wakemeas.at_time(t, ppm, x) for x in modelrun.WAKE_TIMES_S]
    shared = wakemeas.shared_gate_move(w["cols"], release)
    log(f"  wake at M 4: band {band} at {vc:.3f} V, {w['f0'] / 1e9:.4f} GHz; df/dI {w['sens'][0] * 1e-12:.3f} "
        f"and {w['sens'][1] * 1e-12:.3f} GHz/mA (tails on ita, itb); tails {w['currents']['ia_final'] * 1e3:.3f} "
        f"and {w['currents']['ib_final'] * 1e3:.3f} mA")
    log(f"    ring starts {start * 1e9:.1f} ns after sb falls, within 100 ppm from {within * 1e9:.1f} ns, "
        f"{at_release:+.1f} ppm at the release ({wait} cycles)")
    log("    error (ppm) at " + ", ".join(f"{x * 1e9:.0f}" for x in modelrun.WAKE_TIMES_S) + " ns: "
        + " ".join(f"{x:+.1f}" for x in table))
    log("    filtered nodes from standby to the release (uV): "
        + ", ".join(f"{node} {dv * 1e6:+.2f}" for node, dv in steps.items()))
    log(f"    the switched outputs' mirror gate (vgs) at the release: {shared * 1e3:+.3f} mV from its settled value")
    plates = wakemeas.plate_moves(w["cols"], band, release)
    if plates:
        log("    off bits' bank plates from standby to the release (mV): "
            + ", ".join(f"bit {k} {dv * 1e3:+.3f}" for k, dv in plates.items()))
    power, parts = wakemeas.standby_power(w["cols"], ctx.vdd, ctx.vddl)
    log(f"  standby supply: bias {parts['idd_bias'] * 1e6:.1f} uA, v2i {parts['idd_v2i'] * 1e6:.1f} uA, "
        f"stopped ring {parts['idd_ring'] * 1e9:.2f} nA, vddl {parts['iddl'] * 1e9:.2f} nA")
    print(f"run: ring wake at {ctx.corner}, {ctx.temp:g} C (bias, v2i and the ring's tails from the standby "
          "operating point with the ring held still, turned into frequency by the ring's sensitivities at M = 4; "
          "schematic)")
    print(f"wake_error_ppm = {abs(at_release):.2f}")
    node, step = wakemeas.worst_step(steps)
    log(f"    largest move at the release: {node}")
    print(f"wake_step_mv = {abs(step) * 1e3:.5f}")
    print(f"wake_100ppm_ns = {within * 1e9:.1f}")
    print(f"standby_power_mw = {power * 1e3:.3f}")
    return dict(start_s=start, ppm=table)


def held_codes(ctx, log, presets, leak_pa):
    """The codes the calibration holds at this bench's temperature, for every M:
    the band search on the transistor ring at vmid, then that band at vlo and vhi
    for the trim. Each oscillator point is run once. Returns the model's
    parameters (tables of the measured bands only, with the standby leakage
    leak_pa) and {M: (band, trim)}."""
    vlo, vmid, vhi = presets
    icp_dc, _, _ = measure_pump(ctx, vmid)
    r, c1, c2 = measure_filter(ctx, vmid)
    f_at_vmid, at_vmid = oscbench.at_one_voltage(ctx, vmid, "sby_search")

    chosen, start = {}, None
    for m in sorted(modelrun.M_VALUES):
        target = 4 * m * tuning.F_REF
        start = decks.band_near(target) if start is None else start
        chosen[m], _ = tuning.band_walk(f_at_vmid, target, start)
        start = chosen[m]
    curves = {}

    def measure_ends(bands):
        ends, _ = oscbench.measure_bands(ctx, bands, (vlo, vhi), tag="sby_ends")
        for b in bands:
            curves[b] = (ends[b][0], f_at_vmid(b), ends[b][1])

    measure_ends(sorted(set(chosen.values())))
    # as the trim does: a target outside the band's vlo-vhi span moves the band by one
    for m, b in chosen.items():
        target = 4 * m * tuning.F_REF
        if not curves[b][0] <= target <= curves[b][2]:
            moved = b + 1 if target > curves[b][2] else b - 1
            if not 0 <= moved <= 31:
                raise BenchError(f"M {m}: no band reaches {target/1e9:.1f} GHz between vlo and vhi")
            if moved not in curves:
                measure_ends([moved])
            chosen[m] = moved
    codes = {}
    for m, b in chosen.items():
        codes[m] = (b, tuning.rtl_trim_code(curves[b][0], curves[b][2], 4 * m))
        log(f"  held codes at {ctx.temp:g} C, M {m}: band {b} ({curves[b][1]/1e9:.3f} GHz at vmid), trim {codes[m][1]}")
    trims = [trim for _, trim in codes.values()]
    code = min(set(trims), key=lambda c: (-trims.count(c), c))
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        delay_job = pool.submit(model_delay, ctx, codes[4][0], presets, curves[codes[4][0]], 16, log)
        icp, found = drawn_pump(ctx, icp_dc, vmid, code, log)
        tune_tau = delay_job.result()
    cs, ron = (found["csa"] + found["csb"]) / 2, found["ron"]
    log(f"blocks at {ctx.temp:g} C: Icp at code 7 {icp[7]*1e6:.1f} uA, R {r/1e3:.2f} kOhm, C1 {c1*1e12:.2f} pF, "
        f"Cs {cs*1e15:.0f} fF, Ron {ron:.0f} Ohm; {len(at_vmid)} bands searched at vmid")
    measured = drawn_offset(model_blocks(ctx, presets, ron, log, leak_pa), found, icp, code, log)
    measured["tune_tau_s"] = tune_tau
    params = modelrun.with_pump_shape(modelrun.params_for_bands(presets, icp, (r, c1, c2, cs), curves, **measured),
                                      found["shape"])
    log_params(params, ctx.folder / f"model_{ctx.corner}.params", log)
    return params, codes


def model_params(res):
    """The real-number model's parameters from the blocks measured at this corner."""
    params = modelrun.params_from_blocks(res["presets"], res["icp"], res["filter"], res["curves"], **res["model"])
    return modelrun.with_pump_shape(params, res["shape"])


def main():
    ap = argparse.ArgumentParser(description='Benches blocks, loop and standby: every block measured at the corner, then the loop or the wake from standby')
    ap.add_argument("stage", choices=["blocks", "loop", "standby"])
    ap.add_argument("--corner", help="outside signoff: the locked corner to run")
    args = ap.parse_args()
    start = time.time()
    ctx = benchenv.Context(args.corner)
    log = print
    if args.stage == "blocks":
        res = blocks(ctx, log)
        rows = res["rows"]
        print(f"run: blocks at {ctx.corner} (pump gain, Cs and Ron from the ladder on {ctx.view()}, filter and ring "
              "from the schematic blocks, the tuning path's delay from its step response; loop figures from model/loop.py)")
        print(f"bw_min_mhz = {min(r[8] for r in rows)/1e6:.3f}")
        print(f"bw_max_mhz = {max(r[8] for r in rows)/1e6:.3f}")
        print(f"pm_min_deg = {min(r[7] for r in rows):.2f}")
        print(f"run: the tuning path's step response at {ctx.corner}, at the band of N = 16 and 32 at its lock voltage "
              "(ring, v2i, bias and the ring's loads, schematic)")
        print(f"tuning_delay_ns = {max(res['delays'].values()) * 1e9:.3f}")
        print("run: late flag at " + ctx.corner + " (pfd, schematic)")
        print(f"late_flag_misses = {res['late_misses']}")
        params = model_params(res)
        log_params(params, ctx.folder / f"model_{ctx.corner}.params", log)
        cold = modelrun.coldstart_us(params, ctx.folder / "model_cold", workers=benchenv.jobs())
        for row in cold["cases"]:
            log(f"  model cold start, M {row['m']}: band {row['band']}, trim {row['trim']}, "
                f"lock {row['lock_us']:.2f} us, 100 ppm {row['ppm_us']:.2f} us")
        print(f"run: cold start at {ctx.corner} (real-number model around the RTL, parameters from the block benches, "
              f"pump and sampler from {ctx.view()})")
        print(f"coldstart_us = {cold['coldstart_us']:.3f}")
        print(f"coldstart_ppm_us = {cold['ppm_us']:.3f}")
    elif args.stage == "standby":
        standby(ctx, log)
    else:
        import pllloop
        pllloop.run(ctx, log)
    print(spicerun.cost_line(args.stage, ctx.corner, time.time() - start))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as exc:      # a bench that can't finish must fail, never print a partial pass
        print(f"bench failed: {type(exc).__name__}: {exc}", file=sys.stderr)
        sys.exit(1)

"""Bench loop: the loop at one corner, in the specification's two-run form.

(a) Settling run: pfd, cp_sampler, lpf, v2i and bias as transistors; the ring
    and its dividers in the phase domain (benches/models/ring_div_phase.spice),
    their frequency fitted here to the transistor ring at this corner, on the
    band that the calibration's search picks and at the pump code its trim
    picks. Preset to vmid, then ping-pong with the feedback 1 ns late, for
    2.3 us. Figures: lock_phase_ps, spur_100m_dbc. (The 500 ps phase step
    that the model's comparison needs comes with the real-number model.)
(b) Ten reference cycles on transistors alone (every block, the ring and its
    dividers too), started in lock with the feedback about 0.5 ns late.
    Figures: count_error, correction_sign, power_mw.
"""
import concurrent.futures
import re

import numpy as np

import benchenv
import decks
import measure
import oscbench
import tuning
import pll

N_LOOP = 32                    # 3.2 GHz: the specification's spur and power point
F_REF = 100e6
T_REF = 1 / F_REF
T_START = 195.05e-9            # falling reference edge at which ping-pong starts
T_FIRST = 200.05e-9            # first reference rising edge after it
E_START = 1e-9                 # the feedback starts this late
T_STOP = 2500e-9
LAST = 30                      # cycles judged for lock


def ring_inputs(netlist_text):
    """The ring's tuning-input devices (the diodes on ita and itb), copied from
    the ring's own netlist, so that v2i sees the load it sees in the ring."""
    body = re.search(r"(?ims)^\.subckt\s+ring\s(.*?)^\.ends", netlist_text)
    if not body:
        raise pll.BenchError("no subcircuit ring in the netlist")
    text = re.sub(r"\n\+", " ", body.group(1))
    found = []
    for line in text.splitlines():
        w = line.split()
        if len(w) >= 6 and w[0].lower().startswith("x") and w[1] == w[2] and w[1] in ("ita", "itb"):
            found.append(" ".join(["x" + w[0][1:] + "_in"] + w[1:]).replace(" vss ", " 0 "))
    if sorted(l.split()[1] for l in found) != ["ita", "itb"]:
        raise pll.BenchError("the ring's tuning diodes on ita and itb were not found")
    return "\n".join(found)


def fit_tuning(vas, vbs, fs):
    """f (GHz) as a cubic in d = v(ita) - v(itb); returns coefficients and d's range."""
    d = np.asarray(vas) - np.asarray(vbs)
    order = np.argsort(d)
    d, f = d[order], np.asarray(fs)[order] / 1e9
    coef = np.polyfit(d, f, min(3, d.size - 1))
    resid = np.max(np.abs(np.polyval(coef, d) - f) / f)
    return coef, d[0], d[-1], resid


def settling_deck(ctx, band, code, coef, dlo, dhi, f_vmid, diodes):
    dd = f"min(max(v(ita)-v(itb),{dlo:.6f}),{dhi:.6f})"
    poly = "+".join(f"({c:.9e})*pow({dd},{len(coef) - 1 - i})" for i, c in enumerate(coef))
    t_rel = T_FIRST + E_START - 4e-9
    phi0 = -(T_FIRST + E_START - t_rel) * f_vmid / N_LOOP
    s_bits = decks.bits("t", code, 4)
    return f"""
vdd vdd 0 {{vdd}}
vddl vddl 0 {{vddl}}
* reference: 100 MHz, 0 to vddl through 50 Ohm with 100 ps edges
vref refs 0 pulse(0 {{vddl}} 0 100p 100p 4.9n 10n)
rref refs refin 50
* the logic's outputs, from sources through 1 kOhm with 100 ps edges:
* preset to vmid with the detector held until {T_START*1e9-2:.2f} ns, then ping-pong
vm1 m1s 0 pwl(0 0 {T_START*1e9-2:.2f}n 0 {T_START*1e9-1.9:.2f}n {{vddl}})
rm1 m1s m1 1k
vm0 m0s 0 0
rm0 m0s m0 1k
vps1 ps1s 0 0
rps1 ps1s ps1 1k
vps0 ps0s 0 {{vddl}}
rps0 ps0s ps0 1k
vrst rsts 0 pwl(0 {{vddl}} {T_START*1e9-2:.2f}n {{vddl}} {T_START*1e9-1.9:.2f}n 0)
rrst rsts rst 1k
vsb sbs 0 0
rsb sbs sb 1k
{s_bits}
xbias vdd vddl 0 sb ib_cp ib_v2i ib_ring ib_div ib_buf ib_c2c1 ib_c2c2 vlo vmid vhi bias
xdrg ib_ring ib_ring 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xddv ib_div ib_div 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xdbf ib_buf ib_buf 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xdc1 ib_c2c1 ib_c2c1 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xdc2 ib_c2c2 ib_c2c2 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xpfd vddl 0 refin fdiv rst ref up dn late pfd
xcps vdd vddl 0 ib_cp up dn t0 t1 t2 t3 ref m1 m0 ps1 ps0 vlo vmid vhi vctrl c1n cp_sampler
xlpf vctrl c1n 0 lpf
xv2i vdd 0 vctrl vmid ib_v2i ita itb v2i
* ring and dividers in the phase domain, band {band}: the ring's own tuning diodes,
* and its frequency fitted to the transistor ring at this corner
{diodes}
bf fghz 0 v='{poly}'
vrun runs 0 pwl(0 0 {t_rel*1e9:.3f}n 0 {t_rel*1e9+0.001:.3f}n 1)
xosc fghz fdivb vddl 0 runs kick ring_div_phase nmod={N_LOOP} phi0={phi0:.6f}
* the divider's output stage drives the detector as tspc_div would: 15 fF
rdiv fdivb fdiv 200
cdiv fdiv 0 15f
vkick kick 0 0
.include {benchenv.ROOT / 'benches' / 'models' / 'ring_div_phase.spice'}
* rshunt: 1 Tohm from every node to ground, which the HBT models need for an operating point
.options method=trap rshunt=1e12 itl4=100
.control
set num_threads=1
save v(refin) v(fdiv) v(vctrl) v(c1n) v(xosc.phi) i(vdd) i(vddl)
* steps up to 0.2 ns between edges (with 1 ns steps, Newton failed on the phase-domain
* divider's edges at tt: 'timestep too small'); the edges themselves set shorter ones
tran 20p {T_STOP*1e9:.0f}n 0 0.2n
rusage totiter traniter tranpoints
wrdata settle.txt v(refin) v(fdiv) v(vctrl) v(xosc.phi)
.endc
"""


def read_settling(path):
    """The settling run's waveforms and the edges of the detector's two inputs:
    the reference as it arrives (refin) and the feedback (fdiv)."""
    cols = measure.read_columns(path, ["ref", "fdiv", "vctrl", "phi"])
    t = cols["time"]
    ref_e = measure.edges(t, cols["ref"], 0.5 * cols["ref"].max(), rising=True)
    div_e = measure.edges(t, cols["fdiv"], 0.5 * cols["fdiv"].max(), rising=True)
    return cols, ref_e, div_e


def run(ctx, log):
    vlo, vmid, vhi = pll.measure_presets(ctx)
    log(f"presets at {ctx.corner}: vlo {vlo:.3f} V, vmid {vmid:.3f} V, vhi {vhi:.3f} V (bias, schematic)")
    target = N_LOOP * F_REF
    cache = {}

    def f_at_vmid(b):
        curves, _ = oscbench.measure_bands(ctx, [b], (vmid,), tag="search")
        cache[b] = curves[b][0]
        return cache[b]

    band, asked = tuning.band_search(f_at_vmid, target)
    log("band search at vmid (transistor ring): " + ", ".join(f"{b}: {f/1e9:.3f} GHz" for b, f in sorted(asked.items())))
    vcs = (0.9, vlo, vmid, vhi, 2.4)
    curves, points = oscbench.measure_bands(ctx, [band], vcs, tag="fit")
    fs = curves[band]
    log(f"band {band} at vctrl " + " ".join(f"{v:.3f}" for v in vcs) + " V: " + " ".join(f"{f/1e9:.4f}" for f in fs) + " GHz")
    if not fs[1] <= target <= fs[3]:
        raise pll.BenchError(f"band {band} does not reach {target/1e9} GHz between vlo and vhi")
    icp, iup, idn = pll.measure_pump(ctx, vmid)
    chord = (fs[3] - fs[1]) / (vcs[3] - vcs[1])
    code = tuning.trim_code(icp, chord / N_LOOP, pll.TARGET_GAIN)
    v_lock, slope = tuning.lock_point(vcs, fs, target)
    log(f"trim code {code}: Icp {icp[code]*1e6:.1f} uA (UP {iup[code]*1e6:.1f}, DN {idn[code]*1e6:.1f}); "
        f"lock expected at {v_lock:.3f} V, Kvco/N {slope/N_LOOP/1e6:.2f} MHz/V")
    coef, dlo, dhi, resid = fit_tuning([p["va"] for p in points[band]], [p["vb"] for p in points[band]], fs)
    log(f"phase-domain ring fitted on {len(fs)} points, worst error {100*resid:.3f} %")
    diodes = ring_inputs(ctx.netlist.read_text())
    r, c1, c2 = pll.measure_filter(ctx, vmid)
    cs = pll.CS_NOMINAL * c2 / pll.C2_NOMINAL
    deck = ctx.deck("settle", settling_deck(ctx, band, code, coef, dlo, dhi, fs[2], diodes), levels=("cp_sampler",))
    # The two runs are independent: the transistor run starts at the lock voltage
    # that the fitted curve predicts, so both run side by side, one thread each.
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        settle_job = pool.submit(ctx.run, deck, 3000)
        ten_job = pool.submit(ten_cycles, ctx, log, band, code, v_lock, c1, c2, cs)
        settle_job.result()
        ten_figures = ten_job.result()
    cols, ref_e, div_e = read_settling(deck.parent / "settle.txt")
    t_err, err = measure.phase_errors(ref_e, div_e, T_REF)
    first = err[t_err > T_START][0]
    log(f"settling run: first error {first*1e12:.0f} ps; error every 20 cycles (ps): "
        + " ".join(f"{e*1e12:.0f}" for e in err[t_err > T_START][::20]))
    lock_ps = measure.worst_offset(err, LAST) * 1e12
    t = cols["time"]
    span = (t >= T_STOP - 20 * T_REF)
    spur100 = measure.spur_from_phase(t[span], N_LOOP * cols["phi"][span], 100e6)
    spur50 = measure.spur_from_phase(t[span], N_LOOP * cols["phi"][span], 50e6)
    v_end = float(np.mean(cols["vctrl"][span]))
    log(f"settling run: vctrl at the end {v_end:.4f} V; 50 MHz spur there {spur50:.1f} dBc (not the row's source)")
    print(f"run: settling at {ctx.corner} (pfd, cp_sampler, lpf, v2i, bias as transistors; ring and dividers in the phase domain, fitted at this corner; band {band}, trim {code})")
    print(f"lock_phase_ps = {lock_ps:.2f}")
    print(f"spur_100m_dbc = {spur100:.2f}")
    count_error, sign, power = ten_figures
    print(f"run: ten reference cycles at {ctx.corner}, every block on transistors (schematic), band {band}, trim {code}")
    print(f"count_error = {count_error}")
    print(f"correction_sign = {sign}")
    print(f"power_mw = {power:.3f}")


def sampler_instance():
    """The name of the sampler's instance inside cp_sampler, for its capacitors' nodes."""
    text = (benchenv.LEVELS / "cp_sampler.spice").read_text()
    for line in re.sub(r"\n\+", " ", text).splitlines():
        w = line.split()
        if w and w[0].lower().startswith("x") and [x for x in w if "=" not in x][-1].lower() == "sampler":
            return w[0].lower()
    raise pll.BenchError("cp_sampler has no sampler instance")


def transistor_deck(band, code, v_lock, t1, t_stop, with_ref):
    """The whole synthesizer on transistors, its filter and sampling capacitors
    started at v_lock; with_ref, the reference's first rising edge comes at t1
    (the detector held until 4 ns before it), else the reference stays low."""
    xs = sampler_instance()
    s = 8 - 4                                    # M = 8: N = 32
    if with_ref:
        td = t1 - T_REF - 0.05e-9
        ref = f"vref refs 0 pulse(0 {{vddl}} {td*1e9:.4f}n 100p 100p 4.9n 10n)"
        rst = f"vrst rsts 0 pwl(0 {{vddl}} {(t1-4e-9)*1e9:.4f}n {{vddl}} {(t1-3.9e-9)*1e9:.4f}n 0)"
    else:
        ref = "vref refs 0 0"
        rst = "vrst rsts 0 {vddl}"
    return f"""
vdd vdd 0 {{vdd}}
vddl vddl 0 {{vddl}}
{ref}
rref refs refin 50
{rst}
rrst rsts rst 1k
vhold holds 0 pwl(0 {{vddl}} 12n {{vddl}} 12.1n 0)
rhold holds hold 1k
vm1 m1s 0 {{vddl}}
rm1 m1s m1 1k
vm0 m0s 0 0
rm0 m0s m0 1k
vps1 ps1s 0 0
rps1 ps1s ps1 1k
vps0 ps0s 0 {{vddl}}
rps0 ps0s ps0 1k
vsb sbs 0 0
rsb sbs sb 1k
{decks.bits("b", band, 5)}
{decks.bits("t", code, 4)}
{decks.bits("s", s, 3)}
xpll vdd vddl 0 refin rst b0 b1 b2 b3 b4 t0 t1 t2 t3 s0 s1 s2 hold m1 m0 ps1 ps0 sb ref fdiv late
+ vctrl op on clkp clkn clkcmos pll_core
* loads: the clock net, the CMOS copy's 20 fF, and the logic's inputs on ref, fdiv and late
{decks.CLOCK_NET}ccmos clkcmos 0 20f
cref ref 0 10f
cfdiv fdiv 0 10f
clate late 0 5f
* the ring starts from a 100 uA, 100 ps kick
ikick 0 op pwl(0 0 10p 100u 110p 100u 120p 0)
.ic v(vctrl)={v_lock:.5f} v(xpll.c1n)={v_lock:.5f} v(xpll.xcps.out)={v_lock:.5f}
+ v(xpll.xcps.{xs}.csa)={v_lock:.5f} v(xpll.xcps.{xs}.csb)={v_lock:.5f}
* rshunt: 1 Gohm from every node to ground. With 1 Tohm the whole synthesizer found no
* operating point at tt (gmin and source stepping failed at the bias's HBT); 1 nS
* takes at most 3 nA from any node, under a thousandth of the pump's charge a cycle.
.options method=trap rshunt=1e9
.control
set num_threads=1
save v(refin) v(ref) v(fdiv) v(op) v(on) v(vctrl) v(xpll.c1n) v(xpll.xcps.{xs}.csa) v(xpll.xcps.{xs}.csb) i(vdd) i(vddl)
tran 5p {t_stop*1e9:.3f}n 0 6p
wrdata tenc.txt v(refin) v(fdiv) v(op)-v(on) v(vctrl) v(xpll.c1n) v(xpll.xcps.{xs}.csa) v(xpll.xcps.{xs}.csb) i(vdd) i(vddl)
.endc
"""


def ten_cycles(ctx, log, band, code, v_lock, c1, c2, cs):
    """Ten reference cycles on transistors alone, started in lock with the feedback late."""
    names = ["ref", "fdiv", "osc", "vctrl", "c1n", "csa", "csb", "idd", "iddl"]
    a = ctx.deck("tenc_free", transistor_deck(band, code, v_lock, 0.0, 30e-9, False), levels=("cp_sampler", "pll_core"))
    ctx.run(a, timeout=1700)
    cols = measure.read_columns(a.parent / "tenc.txt", names)
    div_e = measure.edges(cols["time"], cols["fdiv"], ctx.vddl / 2, rising=True)
    later = div_e[div_e > 20e-9]
    if later.size == 0:
        raise pll.BenchError("the divider gave no edge after its release")
    e0 = 0.5e-9
    t1 = float(later[0]) - e0
    t_stop = t1 + 10 * T_REF + 3e-9
    b = ctx.deck("tenc", transistor_deck(band, code, v_lock, t1, t_stop, True), levels=("cp_sampler", "pll_core"))
    ctx.run(b, timeout=1700)
    cols = measure.read_columns(b.parent / "tenc.txt", names)
    t = cols["time"]
    ref_e = measure.edges(t, cols["ref"], ctx.vddl / 2, rising=True)
    div_e = measure.edges(t, cols["fdiv"], ctx.vddl / 2, rising=True)
    osc_e = measure.edges(t, cols["osc"], 0.0, rising=True)
    fb = div_e[div_e > t1 - 2e-9]
    if fb.size < 11:
        raise pll.BenchError(f"only {fb.size} feedback edges in the ten-cycle run")
    count = measure.count_between(osc_e, fb[0], fb[10])
    count_error = abs(count - 10 * N_LOOP)
    tr, er = measure.phase_errors(ref_e, div_e, T_REF)
    start_err = float(er[tr >= t1 - 1e-9][0])
    t_a, t_b = t1 - 1e-9, t1 + 10 * T_REF - 1e-9

    def at(name, when):
        return float(np.interp(when, t, cols[name]))

    dq = (c1 * (at("c1n", t_b) - at("c1n", t_a)) + c2 * (at("vctrl", t_b) - at("vctrl", t_a))
          + cs * (at("csa", t_b) - at("csa", t_a) + at("csb", t_b) - at("csb", t_a)))
    # a late feedback edge (positive error) wants charge that raises vctrl
    sign = 1 if dq * start_err > 0 else -1
    win = (t >= t1) & (t <= t1 + 10 * T_REF)
    p = -(np.trapezoid(cols["idd"][win], t[win]) * ctx.vdd + np.trapezoid(cols["iddl"][win], t[win]) * ctx.vddl) / (t[win][-1] - t[win][0])
    log(f"ten cycles on transistors: start error {start_err*1e12:.0f} ps, errors (ps) "
        + " ".join(f"{e*1e12:.0f}" for e in er[tr >= t1 - 1e-9][:11]))
    log(f"ten cycles: {count} oscillator cycles between feedback edges 1 and 11; net filter charge {dq*1e15:.1f} fC")
    return count_error, sign, p * 1e3

import math

import numpy as np

import decks
import pumpmeas


class ModelMeasureError(RuntimeError):
    """A run that did not give every figure the model needs, or gave a garbled one."""


PERIOD = 10e-9
FIRST = 0.95e-9              # the sources' first rising edge starts here (100 ps ramps)
ALIGNED = 2                  # aligned cycles first; the reset pulse and skew are read in the last
# errors 0.45 to 1.55 ns: the threshold to within 50 ps, for half the CPU of 25 ps
LADDER = tuple(round(0.45e-9 + k * 0.1e-9, 14) for k in range(12))
READ_AFTER = 8.5e-9          # late is read this long after each cycle's start, after ref falls
TRIM_CODE = 7                # the pump's offset charge is read at the nominal code
DIV_CLOCK = 800e6            # tspc_div's clock at 3.2 GHz (cml_div4's output)
DIV_M = 8
DIV_RELEASE = 4.4e-9
DIV_EDGES = 3                # fdiv edges averaged for the delay
PRESET_FREQUENCY = 10e3
PRESETS = ("lo", "mid", "hi")


def _fdiv_edges(sign):
    """Start times of fdiv's rising ramps: ALIGNED cycles at the reference's
    edge, then one cycle a ladder error, late (sign +1) or early (-1)."""
    errors = [0.0] * ALIGNED + [sign * e for e in LADDER]
    return [FIRST + k * PERIOD + e for k, e in enumerate(errors)]


def _pwl_clock(starts, vddl="{vddl}"):
    """A PWL clock of 100 ps ramps rising at each start and falling 5 ns later."""
    points = ["0 0"]
    for t in starts:
        points.append(f"{t:.4e} 0 {t + 100e-12:.4e} {vddl} {t + 5e-9:.4e} {vddl} {t + 5.1e-9:.4e} 0")
    return "pwl(" + " ".join(points) + ")"


def cycles():
    return ALIGNED + len(LADDER)


def detector_deck():
    """Two detectors, each with refin and fdiv from 50 Ohm with 100 ps edges
    and loaded as in the loop: fdiv late (a) or early (b) by each ladder error
    in turn, after ALIGNED aligned cycles. rst falls at 0.5 ns, before the
    first edge pair. Prints late at every cycle, the reset pulse of UP and DN
    and refin to ref (rising, mid-swing) in the last aligned cycle."""
    span = cycles() * PERIOD
    lines = ["""
vdl vdl 0 {vddl}
vrst rsts 0 pwl(0 {vddl} 0.5n {vddl} 0.6n 0)
vr rs 0 pulse(0 {vddl} 0.95n 100p 100p 4.9n 10n)"""]
    for name, sign in (("a", 1), ("b", -1)):
        lines += [f"rr{name} rs refi{name} 50",
                  f"vf{name} fs{name} 0 {_pwl_clock(_fdiv_edges(sign))}",
                  f"rf{name} fs{name} fdi{name} 50",
                  f"rrst{name} rsts rst{name} 1k",
                  f"xp{name} vdl 0 refi{name} fdi{name} rst{name} ref{name} up{name} dn{name} late{name} pfd",
                  f"cref{name} ref{name} 0 20f", f"cup{name} up{name} 0 25f", f"cdn{name} dn{name} 0 25f",
                  f"clate{name} late{name} 0 5f"]
    lines += [".options method=trap", ".control", "set num_threads=1", f"tran 5p {span * 1e9:.1f}n 0 20p",
              "let half = v(vdl)[0] / 2"]
    for k in range(cycles()):
        at = k * PERIOD + READ_AFTER
        lines += [f"meas tran la{k} find v(latea) at={at:.4e}", f"meas tran lb{k} find v(lateb) at={at:.4e}",
                  f'echo "late {k} $&la{k} $&lb{k}"']
    start = (ALIGNED - 1) * PERIOD + 0.5e-9
    lines += [f"meas tran wup trig v(upa) val=$&half rise=1 from={start:.4e} targ v(upa) val=$&half fall=1 from={start:.4e}",
              f"meas tran wdn trig v(dna) val=$&half rise=1 from={start:.4e} targ v(dna) val=$&half fall=1 from={start:.4e}",
              f"meas tran skew trig v(refia) val=$&half rise=1 from={start:.4e} targ v(refa) val=$&half rise=1 from={start:.4e}",
              'echo "pulse $&wup $&wdn $&skew $&half"', ".endc"]
    return "\n".join(lines) + "\n"


def _numbers(text, tag, width):
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        try:
            values = [float(w) for w in words[1:]]
        except ValueError:
            raise ModelMeasureError(f"garbled line: {line.strip()!r}") from None
        if len(values) != width or not all(math.isfinite(v) for v in values):
            raise ModelMeasureError(f"garbled line: {line.strip()!r}")
        rows.append(values)
    return rows


def threshold(errors, flags):
    """The error at which the late flag sets: the midpoint between the largest
    error read clear and the smallest read set. Every error below must read
    clear and every one above set; a ladder that never changes, or changes
    twice, can't answer."""
    errors = np.asarray(errors, dtype=float)
    flags = np.asarray(flags, dtype=bool)
    if errors.size < 2 or errors.shape != flags.shape or np.any(np.diff(errors) <= 0):
        raise ModelMeasureError("the ladder needs two or more rising errors, each with its flag")
    if flags.all() or not flags.any():
        raise ModelMeasureError("the late flag does not change over the ladder")
    first_set = int(np.argmax(flags))
    if not flags[first_set:].all():
        raise ModelMeasureError("the late flag clears again above an error that set it")
    return float((errors[first_set - 1] + errors[first_set]) / 2)


def detector_figures(text, vddl):
    """(reset pulse, threshold late, threshold early, refin to ref) in seconds
    from the detector run."""
    late = {int(r[0]): (r[1], r[2]) for r in _numbers(text, "late", 3)}
    if set(late) != set(range(cycles())):
        raise ModelMeasureError(f"the detector run read late at {len(late)} of {cycles()} cycles")
    pulses = _numbers(text, "pulse", 4)
    if len(pulses) != 1:
        raise ModelMeasureError("the detector run printed no reset pulse and skew")
    wup, wdn, skew, _ = pulses[0]
    if not (0 < wup < 2e-9 and 0 < wdn < 2e-9 and 0 < skew < 1e-9):
        raise ModelMeasureError(f"reset pulse {wup:.3g} / {wdn:.3g} s or skew {skew:.3g} s out of range")
    aligned = [late[k] for k in range(ALIGNED)]
    if any(a > vddl / 2 or b > vddl / 2 for a, b in aligned[1:]):
        raise ModelMeasureError("the late flag is set with the inputs aligned")
    ladder = [late[ALIGNED + k] for k in range(len(LADDER))]
    on_late = threshold(LADDER, [a > vddl / 2 for a, _ in ladder])
    on_early = threshold(LADDER, [b > vddl / 2 for _, b in ladder])
    return (wup + wdn) / 2, on_late, on_early, skew


def divider_deck():
    """One tspc_div at M = DIV_M, clocked at DIV_CLOCK from 50 Ohm with 100 ps
    edges, loaded by 15 fF; held, then released at DIV_RELEASE. Prints each
    fdiv rise and the clock rise before it (mid-swing)."""
    tck = 1 / DIV_CLOCK
    s = DIV_M - 4
    span = DIV_RELEASE + (DIV_EDGES + 1.5) * DIV_M * tck
    lines = [f"""
vdl vdl 0 {{vddl}}
vck cks 0 pulse(0 {{vddl}} 0.2n 100p 100p {tck / 2 - 100e-12:.4e} {tck:.4e})
rck cks clk 50
vhold holds 0 pwl(0 {{vddl}} {DIV_RELEASE:.4e} {{vddl}} {DIV_RELEASE + 100e-12:.4e} 0)
rhold holds hold 1k
{decks.bits("s", s, 3, vddl="vddl")}
xd vdl 0 clk s0 s1 s2 hold fdiv tspc_div
cl fdiv 0 15f
.options method=trap
.control
set num_threads=1
tran 5p {span * 1e9:.3f}n 0 10p
let half = v(vdl)[0] / 2"""]
    for k in range(1, DIV_EDGES + 1):
        lines += [f"meas tran tf{k} when v(fdiv)=$&half rise={k} from={DIV_RELEASE:.4e}",
                  f"let tc{k} = tf{k} - 0.8n",
                  f"meas tran tk{k} when v(clk)=$&half rise=1 from=$&tc{k}",
                  f'echo "divider {k} $&tk{k} $&tf{k}"']
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def divider_delay(text):
    """Mean delay (s) from the clock's rise to fdiv's rise. The clock edge
    read is the first after 0.8 ns before fdiv's rise; a delay outside 0 to
    0.8 ns means that edge was not the one that caused it."""
    rows = _numbers(text, "divider", 3)
    if len(rows) != DIV_EDGES:
        raise ModelMeasureError(f"the divider run gave {len(rows)} of {DIV_EDGES} fdiv edges")
    delays = [f - c for _, c, f in rows]
    if not all(0 < d < 0.8e-9 for d in delays):
        raise ModelMeasureError("a divider delay lies outside 0 to 0.8 ns: " + " ".join(f"{d:.3g}" for d in delays))
    return float(np.mean(delays))


def preset_deck(presets):
    """Bias and sampler in preset mode, the share switches closed, out held at
    the preset: vctrl and c1n driven together by one AC source at the chosen
    preset's voltage, for each of vlo, vmid and vhi. Prints the common-mode
    admittance at PRESET_FREQUENCY."""
    lines = [f"""
.param on_plo=0 on_pmid=1 on_phi=0 vset={presets[1]:.4f}
vdd vdd 0 {{vdd}}
vddl vddl 0 {{vddl}}
vsb sb_s 0 0
rsb sb_s sb 1k
xbias vdd vddl 0 sb ib_cp ib_v2i ib_ring ib_div ib_buf ib_c2c1 ib_c2c2 vlo vmid vhi bias
xl0 ib_cp ib_cp 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xl1 ib_v2i ib_v2i 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xl2 ib_ring ib_ring 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xl3 ib_div ib_div 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xl4 ib_buf ib_buf 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xl5 ib_c2c1 ib_c2c1 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xl6 ib_c2c2 ib_c2c2 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
vac drive 0 dc {{vset}} ac 1
vxa drive vctrl 0
vxc drive c1n 0
vout out 0 {{vset}}
xs vdd 0 out vctrl c1n vlo vmid vhi pma pmab pmb pmbb sha shab shb shbb pre preb plo plob pmid pmidb phi phib sbh sbhb sampler"""]
    held = dict(pma=0, pmb=0, sha=1, shb=1, pre=1, sbh=0)
    for name, on in held.items():
        lines += [f"v{name} {name}_s 0 {{vdd*{on}}}", f"r{name} {name}_s {name} 1k",
                  f"v{name}b {name}b_s 0 {{vdd*{1 - on}}}", f"r{name}b {name}b_s {name}b 1k"]
    for name in ("plo", "pmid", "phi"):
        lines += [f"b{name} {name}_s 0 v={{vdd*on_{name}}}", f"r{name} {name}_s {name} 1k",
                  f"b{name}b {name}b_s 0 v={{vdd*(1-on_{name})}}", f"r{name}b {name}b_s {name}b 1k"]
    lines += [".control", "set num_threads=1"]
    for k, which in enumerate(PRESETS):
        lines += [f"alterparam on_plo={int(which == 'lo')}", f"alterparam on_pmid={int(which == 'mid')}",
                  f"alterparam on_phi={int(which == 'hi')}", f"alterparam vset={presets[k]:.4f}", "reset",
                  f"ac lin 1 {PRESET_FREQUENCY:g} {PRESET_FREQUENCY:g}",
                  "let yr = real(i(vxa) + i(vxc))", "let yi = imag(i(vxa) + i(vxc))",
                  f'echo "preset {k} $&yr $&yi"']
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def preset_resistance(text):
    """The model's r_preset (Ohm): both filter nodes tied to the preset, each
    through r_preset, take 2 / r_preset together; the worst (largest) of the
    three presets. Current into a node from the source is positive."""
    rows = {int(r[0]): (r[1], r[2]) for r in _numbers(text, "preset", 3)}
    if set(rows) != set(range(len(PRESETS))):
        raise ModelMeasureError(f"the preset run gave {len(rows)} of {len(PRESETS)} presets")
    values = []
    for k in range(len(PRESETS)):
        real, _ = rows[k]
        if not real > 0:
            raise ModelMeasureError(f"preset {PRESETS[k]}: no conductance to the preset ({real:.3g} S)")
        values.append(2 / real)
    return max(values), values


def measure(ctx, presets, log=print):
    """Every model parameter of this module at the bench's corner, by name,
    from four short runs side by side."""
    vlo, vmid, vhi = presets
    paths = [ctx.deck("model_detector", detector_deck()),
             ctx.deck("model_divider", divider_deck()),
             ctx.deck("model_preset", preset_deck(presets)),
             ctx.deck("model_offset", pumpmeas.offset_deck(presets, TRIM_CODE))]
    detector, divider, preset, offset = ctx.run_many(paths)
    reset, on_late, on_early, skew = detector_figures(detector, ctx.vddl)
    delay = divider_delay(divider)
    r_preset, each = preset_resistance(preset)
    rows = pumpmeas.offsets_from_output(offset, 3)
    log(f"model blocks at {ctx.corner}: reset pulse {reset*1e12:.0f} ps, refin to ref {skew*1e12:.0f} ps, "
        f"late sets at {on_late*1e9:.3f} ns late and {on_early*1e9:.3f} ns early (pfd, schematic)")
    log(f"model blocks at {ctx.corner}: tspc_div clock to fdiv {delay*1e12:.0f} ps at M {DIV_M}; preset resistance "
        + " / ".join(f"{r:.0f}" for r in each) + " Ohm at vlo / vmid / vhi (tspc_div; bias and sampler, schematic)")
    log(f"model blocks at {ctx.corner}: pump offset charge at code {TRIM_CODE} "
        + ", ".join(f"{q*1e15:+.2f} fC at {v:.3f} V" for v, q, _, _ in rows) + " (bias and cp, schematic)")
    # the model's flag watches a pulse that lasts the error plus the reset pulse
    return dict(pfd_reset_s=reset, late_after_s=min(on_late, on_early) + reset, ref_skew_s=skew,
                tspc_delay_s=delay, r_preset=r_preset, q_offset_vlo=rows[0][1], q_offset_vmid=rows[1][1],
                q_offset_vhi=rows[2][1])

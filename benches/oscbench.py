import numpy as np

import decks
import measure
import spicerun

SETTLE = decks.SETTLE
# Largest spread of the periods read, as a share of the period. It refuses a
# ring that stalls or chirps. At 105 C the tail currents still settle (3-4.5 ns)
# through the reading and spread the periods by up to about 2 %, which moves the
# mean frequency by less than that; waiting them out would double each point.
SETTLED = 0.03

# From about 95 C up, ngspice starts the kit's VBIC transistors at a vcrit taken
# from their saturation current at tnom, which carries amperes there, so every
# operating point ends in gmin stepping. A nodeset then saves nothing and makes
# each iteration about four times as long, so it is only made below this (C).
NODESET_BELOW = 90.0

# A rising crossing counts only once vd has fallen below -SWING (V). The ring's
# operating point leaves vd a few pV from zero, and when that residue is negative
# the kick crosses zero at t = 0, which would start the count a period early.
SWING = decks.SWING


def band_deck(ctx, band, vcs=decks.VCTRL_POINTS, tag="osc", nodeset=None):
    return ctx.deck(f"{tag}_b{band:02d}", decks.oscillator(band, vcs, nodeset))


def nodeset(ctx):
    """A file of .nodeset lines from the oscillator's operating point at this
    corner, made once for the context and used by its oscillator decks, or
    None at NODESET_BELOW and above."""
    if ctx.temp >= NODESET_BELOW:
        return None
    found = getattr(ctx, "oscillator_nodeset", None)
    if found is not None:
        return found
    path = ctx.deck("osc_op", decks.oscillator_op())
    ctx.run(path)
    found = spicerun.nodeset_file(path.parent)
    ctx.oscillator_nodeset = found
    return found


def read_levels(path, vcs):
    """Each control voltage's waveforms from one band's run: a list of dicts
    with time, vd (op - on), clkcmos and start, the time from which the ring
    is read as settled (its (START_PERIODS + 1)th rising edge)."""
    out = []
    for k, _ in enumerate(vcs):
        cols = measure.read_columns(path.parent / f"osc_{k}.txt", ["vd", "clkcmos"])
        swung = cols["vd"] < -SWING
        if not swung.any():
            raise measure.MeasureError(f"{path.name} point {k}: vd never fell below -{SWING} V; the ring did not oscillate")
        rising = measure.edges(cols["time"], cols["vd"], 0.0, rising=True)
        rising = rising[rising > cols["time"][np.argmax(swung)]]
        if rising.size < decks.START_PERIODS + decks.READ_PERIODS + 1:
            raise measure.MeasureError(f"{path.name} point {k}: {rising.size} rising edges, "
                                       f"needs {decks.START_PERIODS + decks.READ_PERIODS + 1}; the ring did not oscillate long enough")
        cols["start"] = float(rising[decks.START_PERIODS])
        cols["rising"] = rising[decks.START_PERIODS:]
        out.append(cols)
    return out


def read_band(path, vcs):
    """Frequencies (Hz) at each control voltage of one band's run, from its
    files: every whole period after the start-up, which must have settled."""
    fs = []
    for k, level in enumerate(read_levels(path, vcs)):
        periods = np.diff(level["rising"])
        spread = (periods.max() - periods.min()) / periods.mean()
        if spread > SETTLED:
            raise measure.MeasureError(f"{path.name} point {k}: periods spread {100*spread:.2f} %; the ring had not settled")
        fs.append(measure.frequency(level["rising"]))
    return np.array(fs)


def point_lines(text):
    """Each point's supply currents and tuning-diode voltages, in the order run:
    dicts with idd, iddl (A) and va, vb (V), from the deck's echo lines."""
    out = []
    for line in text.splitlines():
        w = line.split()
        if len(w) == 12 and w[0] == "point" and w[4:12:2] == ["idd", "iddl", "va", "vb"]:
            out.append(dict(idd=float(w[5]), iddl=float(w[7]), va=float(w[9]), vb=float(w[11])))
    return out


def measure_bands(ctx, bands, vcs=decks.VCTRL_POINTS, tag="osc"):
    """{band: frequencies at vcs}, every band run side by side."""
    guess = nodeset(ctx)
    paths = [band_deck(ctx, b, vcs, tag, guess) for b in bands]
    # a point whose last edge is late at its early stop runs on (decks.oscillator);
    # read_band then judges every point's edges
    texts = ctx.run_many(paths, allow=(decks.EDGE_NOT_YET,))
    result = {b: read_band(p, vcs) for b, p in zip(bands, paths)}
    points = {b: point_lines(t) for b, t in zip(bands, texts)}
    for b in bands:
        if len(points[b]) != len(vcs):
            raise measure.MeasureError(f"band {b}: {len(points[b])} of {len(vcs)} points printed")
    return result, points


def at_one_voltage(ctx, vc, tag):
    """A function band -> frequency (Hz) at vc that runs each band once, and
    the dict of the bands it has run, for a band search."""
    found = {}

    def frequency(band):
        if band not in found:
            curves, _ = measure_bands(ctx, [band], (vc,), tag=tag)
            found[band] = curves[band][0]
        return found[band]

    return frequency, found

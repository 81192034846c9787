"""The oscillator measured on transistors: frequency of each band over control voltage."""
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

# From this temperature (C) up, every kit HBT starts each operating point off
# (decks.bipolar_devices), which takes the point from about 1,250 Newton
# iterations in gmin stepping to about 30. The nodeset alone still ends in gmin
# stepping there, at about four times the cost an iteration. At 27 C off changes
# nothing, and at -40 C it brings gmin stepping back: there the junctions'
# forward voltage lies above vcrit, so ngspice's junction limiting raises them
# from 0 V in small steps.
OFF_FROM = 90.0

# A rising crossing counts only once vd has fallen below -SWING (V). The ring's
# operating point leaves vd a few pV from zero, and when that residue is negative
# the kick crosses zero at t = 0, which would start the count a period early.
SWING = decks.SWING


def band_deck(ctx, band, vcs=decks.VCTRL_POINTS, tag="osc", nodeset=None):
    off = off_devices(ctx) if nodeset else ()
    return ctx.deck(f"{tag}_b{band:02d}", decks.oscillator(band, vcs, nodeset, off=off))


def off_devices(ctx):
    """ngspice names of the devices that an oscillator deck with the nodeset
    starts off at each operating point: from OFF_FROM up every kit HBT of the
    deck (found once for the context), below none."""
    if ctx.temp < OFF_FROM:
        return ()
    found = getattr(ctx, "oscillator_bipolars", None)
    if found is None:
        found = decks.bipolar_devices(ctx.netlist.read_text(), decks.oscillator(0))
        if not found:
            raise measure.MeasureError(f"{ctx.netlist}: the oscillator deck places no kit HBT")
        ctx.oscillator_bipolars = found
    return found


def nodeset(ctx):
    """A file of .nodeset lines from the oscillator's operating point at this
    corner, made once for the context and used by its oscillator decks with
    off_devices."""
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

"""The oscillator measured on transistors: frequency of each band over control voltage."""
import numpy as np

import decks
import measure

SETTLE = decks.SETTLE


def band_deck(ctx, band, vcs=decks.VCTRL_POINTS, tag="osc"):
    return ctx.deck(f"{tag}_b{band:02d}", decks.oscillator(band, vcs))


def read_band(path, vcs):
    """Frequencies (Hz) at each control voltage of one band's run, from its files."""
    fs = []
    for k, _ in enumerate(vcs):
        cols = measure.read_columns(path.parent / f"osc_{k}.txt", ["vd"])
        t, vd = cols["time"], cols["vd"]
        keep = t >= SETTLE
        rising = measure.edges(t[keep], vd[keep], 0.0, rising=True)
        if rising.size < 5:
            raise measure.MeasureError(f"{path.name} point {k}: {rising.size} periods after start-up; the ring did not oscillate")
        fs.append(measure.frequency(rising))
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
    paths = [band_deck(ctx, b, vcs, tag) for b in bands]
    texts = ctx.run_many(paths)
    result = {b: read_band(p, vcs) for b, p in zip(bands, paths)}
    points = {b: point_lines(t) for b, t in zip(bands, texts)}
    for b in bands:
        if len(points[b]) != len(vcs):
            raise measure.MeasureError(f"band {b}: {len(points[b])} of {len(vcs)} points printed")
    return result, points

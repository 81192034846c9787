import math
import re

VCTRL_POINTS = (0.9, 1.25, 1.65, 2.05, 2.4)   # window ends, and vlo, vmid, vhi nominal
WINDOW_POINTS = (0.9, 1.65, 2.4)              # window ends and its middle


def bits(name, value, width, vddl="vddl"):
    """Sources for a code at 1.2 V levels, through 1 kOhm (a logic output)."""
    lines = []
    for k in range(width):
        level = f"{{{vddl}}}" if (value >> k) & 1 else "0"
        lines.append(f"v{name}{k} {name}{k}_s 0 {level}")
        lines.append(f"r{name}{k} {name}{k}_s {name}{k} 1k")
    return "\n".join(lines)


# The fabric's load on clkcmos: 20 fF of wire and two clock-tree buffers of the
# size of sg13g2_buf_8, each driving 30 fF.
TREE_LOAD = """.subckt treebuf a vdl
xn0 m a 0 0 sg13_lv_nmos w=2.22u l=0.13u ng=3 m=1
xp0 m a vdl vdl sg13_lv_pmos w=3.36u l=0.13u ng=3 m=1
xn1 y m 0 0 sg13_lv_nmos w=5.92u l=0.13u ng=8 m=1
xp1 y m vdl vdl sg13_lv_pmos w=8.96u l=0.13u ng=8 m=1
cy y 0 30f
.ends
ccmos clkcmos 0 20f
xt1 clkcmos vddl treebuf
xt2 clkcmos vddl treebuf
"""

# The load of cml_buf's outputs: the clock net, 200 um of wire and 100 fF a side.
CLOCK_NET = """* the clock net: 200 um of wire (0.2 fF/um, 0.1 ohm/um) and 100 fF, each side
rwp clkp clkp1 10
cwp1 clkp 0 20f
cwp2 clkp1 0 20f
clp clkp1 0 100f
rwn clkn clkn1 10
cwn1 clkn 0 20f
cwn2 clkn1 0 20f
cln clkn1 0 100f
"""

SETTLE = 2.0e-9   # the ring's start-up from a kick (two periods at band 0)

START_PERIODS = 3       # periods left out after the kick
READ_PERIODS = 3        # periods read at each control voltage
SLOWEST = 0.62          # lowest frequency over band_guess at any corner and control voltage
KICK = "400u"
SPARE = 2.4             # periods run after the time a level's predecessor took to the end of its reading
FAST_GUESS = 0.9        # frequency over band_guess that a first point's first early stop assumes (tt and ff)
SLOW_GUESS = 0.75       # and its second
SWING = 0.05            # V: the ring has started once op - on falls below -SWING (see oscbench)


def band_guess(band):
    """A rough frequency of a band (Hz), only to size a run's length and step."""
    return 1.15e9 * (3.8 / 1.15) ** (band / 31)


def band_near(frequency):
    """The band whose rough frequency is nearest frequency, a start for a band walk."""
    return min(range(32), key=lambda b: abs(math.log(frequency / band_guess(b))))


def oscillator(band, vcs=VCTRL_POINTS, nodeset=None, span=None):
    """The ring with v2i, the bias and its three real loads, at one band, over
    several control voltages; each point writes osc_<k>.txt (time, op - on,
    clkcmos) and prints the supply currents and tuning-diode voltages.

    Each point has its own operating point and a kicked start, because the
    ring's tail currents settle with a time constant near 3 ns after a step of
    vctrl, longer than a whole point. A point is read over READ_PERIODS
    periods after START_PERIODS periods of start-up, counted from the ring's
    first swing below -SWING, and it stops as soon as its last edge is there:
    first at a guess (START_PERIODS + READ_PERIODS + 2 periods at FAST_GUESS
    and then at SLOW_GUESS of band_guess for the first point; for a later
    one, with rising control voltages, as long as its predecessor took and
    then one of its periods more, since its frequency is no lower), and if
    the last edge has not come by then, it runs on to a length that covers
    the slowest case: START_PERIODS + READ_PERIODS + 1 periods at
    SLOWEST for the first point, and for a later one its predecessor's length
    and SPARE of its periods more (the spare covers a start-up that takes
    longer: at tt, band 0 started 0.66 ns later at vmid than at vlo). The
    guess missed costs nothing but the check. Steps
    are a fiftieth of the shortest period the band can have, never over 7 ps
    (longer steps stopped the VBIC devices with 'timestep too small' at tt).
    nodeset names a file of .nodeset lines that lets each operating point
    converge without gmin stepping. span, if given, sets the first run's
    length (s), which then runs whole, with no early stop.
    """
    tmax = oscillator_step(band)
    first = span or (START_PERIODS + READ_PERIODS + 1) / (SLOWEST * band_guess(band))
    guess = None if span else (START_PERIODS + READ_PERIODS + 2) / (FAST_GUESS * band_guess(band))
    rising = all(b > a for a, b in zip(vcs, vcs[1:]))
    return f"""
.param vc={vcs[0]}
{oscillator_circuit(band, "{vc}", nodeset)}.control
set num_threads=1
{_points(vcs, first, tmax, rising, guess)}
.endc
"""


def oscillator_step(band):
    """The oscillator decks' largest time step at band: a fiftieth of the
    shortest period the band can have, never over 7 ps."""
    return f"{min(7.0, 1e12 / (50 * 1.3 * band_guess(band))):.2f}p"


def oscillator_circuit(band, vctl, nodeset=None):
    """The ring with v2i, the bias and its three real loads at one band, its
    control from the source value vctl through 1 kOhm, kicked into op at the
    start; nodeset names a file of .nodeset lines."""
    include = f".include {nodeset}\n" if nodeset else ""
    return f"""vdd vdd 0 {{vdd}}
vddl vddl 0 {{vddl}}
vsb sb_s 0 0
rsb sb_s sb 1k
xbias vdd vddl 0 sb ib_cp ib_v2i ib_ring ib_div ib_buf ib_c2c1 ib_c2c2 vlo vmid vhi bias
* bias outputs that this bench doesn't use end in a diode like their receivers'
xdcp ib_cp ib_cp 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xdrg ib_ring ib_ring 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
* control voltage through 1 kOhm, as from the filter
vctl vcs 0 {vctl}
rctl vcs vctrl 1k
{bits("b", band, 5)}
xv2i vdd 0 vctrl vmid ib_v2i ita itb v2i
xring vdd vddl 0 ita itb b0 b1 b2 b3 b4 sb op on ring
* the ring's three real loads
xdiv vdd 0 ib_div op on d4p d4n cml_div4
xc2c1 vdd vddl 0 ib_c2c1 d4p d4n dclk cml2cmos
cdclk dclk 0 15f
xbuf vdd 0 ib_buf op on clkp clkn cml_buf
{CLOCK_NET}xc2c2 vdd vddl 0 ib_c2c2 op on clkcmos cml2cmos
{TREE_LOAD}* start-up kick: {KICK} for 100 ps into op
ikick 0 op pwl(0 0 10p {KICK} 110p {KICK} 120p 0)
{include}.options method=trap rshunt=1e12
"""


# ngspice's complaint when a point's last edge is not there yet at the guess,
# which the deck answers by running on; the bench then reads every point's
# edges from its file and refuses one that is short.
EDGE_NOT_YET = re.compile(r"^Error: measure\s+(tswing|tdone)\s+when\(WHEN\) : out of interval$")


def _run_on(depth, stops):
    """Control lines that resume a stopped point while its last edge is missing:
    first to the next early stop of stops (names of vectors), then to tstop."""
    pad = "  " * depth
    lines = [f"{pad}let last = length(time) - 1",
             f"{pad}if tdone < 0",
             f"{pad}  if time[last] < tstop",
             f"{pad}    delete all"]
    if stops:
        lines += [f"{pad}    if {stops[0]} < tstop", f"{pad}      stop when time > $&{stops[0]}", f"{pad}    end"]
    lines.append(f"{pad}    resume")
    lines += [f"{pad}    {line}" for line in _edges()]
    if stops:
        lines += _run_on(depth + 2, stops[1:])
    lines += [f"{pad}  end", f"{pad}end"]
    return lines


def _edges():
    """Control lines that read the swing and the reading's last edge."""
    return ["let vd = v(op)-v(on)",
            "let tswing = 1",
            "let tdone = -1",
            f"meas tran tswing when vd=-{SWING} fall=1",
            f"meas tran tdone when vd=0 rise={START_PERIODS + READ_PERIODS + 1} td=$&tswing"]


def _points(vcs, first, tmax, rising, guess=None):
    """One transient a control voltage, unrolled (ngspice's loops can't name files).

    With guess (s), each point first stops early and runs on only while its
    last edge is missing: the first point (and every point of falling
    voltages) at guess and at FAST_GUESS / SLOW_GUESS of it, a later one of
    rising voltages at its predecessor's length and one of its periods more;
    then to tstop, the length that covers the slowest case. tread and tdone
    are the reading's first and last edges: the (START_PERIODS + 1)th and
    (START_PERIODS + READ_PERIODS + 1)th rising crossing after the first
    swing below -SWING, as oscbench reads them."""
    out = []
    for k, v in enumerate(vcs):
        if k == 0 or not rising:
            out.append(f"let tstop = {first:.4e}")
            if guess is not None:
                out += [f"let guess = {min(guess, first):.4e}",
                        f"let retry = {min(guess * FAST_GUESS / SLOW_GUESS, first):.4e}"]
        out += [f"alterparam vc={v}", "reset"]
        if guess is not None:
            out += ["if guess < tstop", "  stop when time > $&guess", "end"]
        out.append(f"tran {tmax} $&tstop 0 {tmax}")
        if guess is not None:
            out += _edges() + _run_on(0, ["retry"]) + ["delete all"]
        out.append(f"wrdata osc_{k}.txt v(op)-v(on) v(clkcmos)")
        out += _edges()
        out += [f"meas tran tread when vd=0 rise={START_PERIODS + 1} td=$&tswing",
                "meas tran idd avg i(vdd) from=$&tread to=$&tdone",
                "meas tran iddl avg i(vddl) from=$&tread to=$&tdone",
                "meas tran va avg v(ita) from=$&tread to=$&tdone",
                "meas tran vb avg v(itb) from=$&tread to=$&tdone",
                f'echo "point {k} vc {v} idd $&idd iddl $&iddl va $&va vb $&vb"']
        if rising and k + 1 < len(vcs):
            out.append(f"let tstop = tdone + {SPARE / READ_PERIODS:.4f} * (tdone - tread)")
            if guess is not None:
                out += ["let guess = tdone", f"let retry = tdone + {1 / READ_PERIODS:.4f} * (tdone - tread)"]
    return "\n".join(out)


# The kit's bipolar subcircuits and the VBIC device inside each.
KIT_BIPOLARS = {"npn13g2": "qnpn13g2"}


def bipolar_devices(cells, body):
    """ngspice names of the kit HBTs that a deck body places, directly or
    through the subcircuits of cells (netlist text), to start off.

    ngspice starts every VBIC junction at a vcrit taken from the saturation
    current at 27 C: 1.16 V at 105 C, where that current has grown about
    6,600-fold. The self-heating node's limiting then receives NaN and the
    direct Newton ends in gmin stepping, with a nodeset or without. A device
    set off starts from zero junction voltages and then from the nodeset's
    node voltages."""
    lines = []
    for raw in (cells + "\n" + body).lower().splitlines():
        line = raw.strip()
        if not line or line[0] == "*":
            continue
        if line[0] == "+" and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    subckts, top, inside, control = {}, [], None, False
    for line in lines:
        words = re.sub(r"\s*=\s*", "=", re.sub(r"\{[^}]*\}", "0", line)).split()
        if words[0] in (".control", ".endc"):
            control = words[0] == ".control"
        elif control:
            continue
        elif words[0] == ".subckt":
            inside = subckts.setdefault(words[1], [])
        elif words[0] == ".ends":
            inside = None
        elif words[0][0] == "x":
            pins = [w for w in words[1:] if "=" not in w]
            if not pins:
                raise ValueError(f"instance without a subcircuit: {line}")
            (top if inside is None else inside).append((words[0], pins[-1]))

    found = []

    def walk(instances, path):
        if len(path) > 16:
            raise ValueError(f"subcircuits nest deeper than 16 levels at {'.'.join(path)}")
        for name, target in instances:
            here = path + [name]
            if target in KIT_BIPOLARS:
                found.append(".".join(["q"] + here + [KIT_BIPOLARS[target]]))
            elif target.startswith("npn"):
                raise ValueError(f"{'.'.join(here)}: no VBIC device name known for kit subcircuit {target}")
            elif target in subckts:
                walk(subckts[target], here)

    walk(top, [])
    return found


def oscillator_op(band=16, vc=VCTRL_POINTS[2]):
    """The oscillator deck's operating point alone, written as .nodeset lines
    to nodeset.txt, a starting guess for every band and control voltage."""
    body = oscillator(band, (vc,))
    control = body.index(".control")
    return body[:control] + f"""
.control
set num_threads=1
op
wrnodev nodeset.txt
.endc
"""


def presets():
    """The bias alone, loaded as in the loop: its presets and the pump's current."""
    return """
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vsb sb_s 0 0
rsb sb_s sb 1k
xbias vdd vddl 0 sb ib_cp ib_v2i ib_ring ib_div ib_buf ib_c2c1 ib_c2c2 vlo vmid vhi bias
xd1 ib_cp ib_cp 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xd2 ib_v2i ib_v2i 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xd3 ib_ring ib_ring 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xd4 ib_div ib_div 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xd5 ib_buf ib_buf 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xd6 ib_c2c1 ib_c2c1 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xd7 ib_c2c2 ib_c2c2 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
.control
set num_threads=1
op
echo "presets $&v(vlo) $&v(vmid) $&v(vhi)"
.endc
"""


def pump_codes(vout, vddl):
    """The pump's current at every trim code, UP alone and DN alone, with out held
    at vout by a source through 100 Ohm (the bias feeds ib). vddl is the
    corner's logic supply, the level of UP, DN and the trim bits."""
    lines = ["""
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vsb sb_s 0 0
rsb sb_s sb 1k
xbias vdd vddl 0 sb ib_cp ib_v2i ib_ring ib_div ib_buf ib_c2c1 ib_c2c2 vlo vmid vhi bias
vup up_s 0 0
rup up_s up 1k
vdn dn_s 0 0
rdn dn_s dn 1k
"""]
    for k in range(4):
        lines.append(f"vt{k} t{k}_s 0 0")
        lines.append(f"rt{k} t{k}_s t{k} 1k")
    lines.append(f"""vcpoff cpoff_s 0 0
rcpoff cpoff_s cpoff 1k
vsbh sbh_s 0 0
rsbh sbh_s sbh 1k
vvc vctrl 0 {vout}
vout outs 0 {vout}
rout outs out 100
xcp vdd vddl 0 ib_cp up dn t0 t1 t2 t3 cpoff sbh vctrl out cp
.control
set num_threads=1""")
    # the codes by alter of the sources: a reset for each would reparse the
    # deck and cost twice the CPU for the same currents
    for upon in (1, 0):
        for code in range(16):
            lines += [f"alter vup dc={vddl * upon:.4f}", f"alter vdn dc={vddl * (1 - upon):.4f}"]
            lines += [f"alter vt{k} dc={vddl * ((code >> k) & 1):.4f}" for k in range(4)]
            lines += ["op", f'echo "pump {code} {upon} $&i(vout)"']
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def filter_ac(vbias):
    """The loop filter's admittance at 1 kHz and 1 GHz, from vctrl."""
    return f"""
vac vctrl 0 dc {vbias} ac 1
xlpf vctrl c1n 0 lpf
.control
set num_threads=1
ac lin 1 1k 1k
let yr = real(i(vac))
let yi = imag(i(vac))
echo "yac 1e3 $&yr $&yi"
ac lin 1 1g 1g
let yr = real(i(vac))
let yi = imag(i(vac))
echo "yac 1e9 $&yr $&yi"
.endc
"""


LATE_CASES = (   # (name, fdiv after refin (s), rst release (s), late expected)
    ("lag4", 4e-9, 9e-9, 1), ("lag1.3", 1.3e-9, 9e-9, 1), ("lag0.7", 0.7e-9, 9e-9, 0),
    ("lag0.5", 0.5e-9, 9e-9, 0), ("zero", 0.0, 9e-9, 0), ("lead0.5", 9.5e-9, 9e-9, 0),
    ("lead0.7", 9.3e-9, 9e-9, 0), ("lead1.3", 8.7e-9, 9e-9, 1), ("lead4", 6e-9, 4e-9, 1))


def late_flag():
    """The detector's late flag for errors of either sign: one detector a case
    of LATE_CASES, each with refin and fdiv at 100 MHz through 50 Ohm with
    100 ps edges, fdiv 4, 1.3, 0.7 and 0.5 ns late, aligned, and 0.5, 0.7, 1.3
    and 4 ns early; rst falls just before the edge pair that is to come first,
    which sets the sign. The flag must set beyond 1.3 ns and stay clear within
    0.7 ns. It is read at 39 ns, after the reference's fall at 36 ns, three
    cycles after the first edge pair. The largest step is 20 ps: the cases sit
    0.3 ns or more from the flag's threshold, and 5 ps steps to 52 ns gave
    the same flags at tt for 3.3 times the CPU."""
    lines = ["""
.subckt latecase late vdl params: dt=0 trel=9n
vrst rst 0 pwl(0 {vddl} {trel} {vddl} {trel+100p} 0)
vr rs 0 pulse(0 {vddl} 0.95n 100p 100p 4.9n 10n)
rr rs refi 50
vf fs 0 pulse(0 {vddl} {0.95n+dt} 100p 100p 4.9n 10n)
rf fs fdi 50
xp vdl 0 refi fdi rst ref up dn late pfd
cref ref 0 20f
cup up 0 25f
cdn dn 0 25f
clate late 0 5f
.ends
vdl vdl 0 {vddl}"""]
    for k, (name, dt, trel, _) in enumerate(LATE_CASES):
        lines.append(f"x{k} late{k} vdl latecase dt={dt:g} trel={trel:g}")
    lines += [".options method=trap", ".control", "set num_threads=1", "tran 5p 42n 0 20p"]
    for k, _ in enumerate(LATE_CASES):
        lines.append(f"meas tran l{k} find v(late{k}) at=39n")
        lines.append(f'echo "late {k} $&l{k}"')
    lines.append(".endc")
    return "\n".join(lines) + "\n"

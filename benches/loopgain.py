"""Loop gain by Middlebrook's double injection at a gate split from its net: the parts
that integ_loop (the integrator's OTA) and vcms_loop (the vcm_s buffer) share.

A feedback loop closed on one net inside a cell cannot be broken from outside it, so the
bench makes a copy of the cell, from the very netlist that signoff supplies, in which the
gates that the loop feeds are moved from their net to an extra port. Between the net
(y, the network's side) and that port (x, the amplifier's input) the bench puts, one at a
time in one ngspice session (one mismatch draw), a series voltage source and a shunt
current source into x:
    Tv = -v(y)/v(x)       (voltage injection)
    Ti =  i_y/i_x         (current injection: i_y into the network's side, i_x into the gates)
    T  = (Tv Ti - 1)/(Tv + Ti + 2)
which is the loop gain exactly for a linear network, whatever the impedances on either side
of the break (R. D. Middlebrook, "Measurement of loop gain in feedback systems", 1975). The
closed-loop reading T = H/(1 - H) from a drive on the amplifier's other input equals it only
when the amplifier answers its two inputs alike, out = A (v+ - v-), which a two-stage or a
mirrored stage does not at its crossover (a common-mode path through the tail and the
mirror's doublet).

Known case (KNOWN, KNOWN_AMP): a one-pole transconductor (gm R, R C), an output resistance
Ro into CL and a capacitive input Cg at the feedback input, whose loop gain has the closed form
known_loop_gain(); a bench that reads it through its own injection must find its margin.
"""

import re

import numpy as np

import lt_bench as lb

# gm R = 100, pole 100 kHz, Ro = 5 kOhm into CL + Cg = 2 pF: phase margin 61.8 deg
KNOWN = dict(gm=1e-3, r=100e3, c=15.9155e-12, ro=5e3, cl=1e-12, cg=1e-12)
KNOWN_AMP = """.subckt known_amp inp inn out
gk 0 n1 inp inn {gm}
rk n1 0 {r}
ck n1 0 {c}
ek n2 0 n1 0 1
rok n2 out {ro}
ckl out 0 {cl}
.ends known_amp
"""
CHECK_DEG = 0.5  # how far a reading of the known case may lie from its closed form


def static_enables(names, complements):
    """Deck lines for static switch enables: a 0/1 control source vc<name> on node c<name> for
    each name (a run alters it), the enable <name> = control x vdd, and for each name in
    complements its complement <name>b = vdd - <name> (lt_tg's enb)."""
    lines = [f"vc{name} c{name} 0 0" for name in names]
    lines += [f"b{name} {name} 0 v = v(c{name})*v(vdd)" for name in names]
    lines += [f"b{name}b {name}b 0 v = v(vdd) - v({name})" for name in complements]
    return "\n".join(lines) + "\n"


def set_enables(**levels):
    """Control lines that set the static enables of static_enables for one run: each name's
    control source vc<name> to its level (0 or 1)."""
    return "".join(f"alter vc{name} dc={level}\n" for name, level in levels.items())


def wrdata_complex(path, **quantities):
    """ngspice lines that write each complex quantity (name = expression) as its real and
    imaginary parts, columns <name>r and <name>i, to path."""
    lines = []
    for name, expression in quantities.items():
        lines += [f"let {name}r = real({expression})", f"let {name}i = imag({expression})"]
    lines.append(f"wrdata {path} " + " ".join(f"{name}r {name}i" for name in quantities))
    return "\n".join(lines) + "\n"


def known_loop_gain(freq, gm, r, c, ro, cl, cg):
    """The known case's loop gain in closed form."""
    s = 2j * np.pi * np.asarray(freq)
    return gm * r / (1 + s * r * c) / (1 + s * ro * (cl + cg))


def subckt_lines(netlist_text, cell):
    """The statements of subcircuit `cell`, from its .subckt line to its .ends: exactly one
    definition, or an error."""
    lines = lb.statements(netlist_text)
    starts = [i for i, line in enumerate(lines) if re.match(rf"\s*\.subckt\s+{cell}\s", line, re.I)]
    if len(starts) != 1:
        raise lb.BenchError(f"the netlist holds {len(starts)} definitions of {cell}, where one is needed")
    start = starts[0]
    end = next((i for i in range(start, len(lines)) if re.match(r"\s*\.ends\b", lines[i], re.I)), None)
    if end is None:
        raise lb.BenchError(f"{cell} has no .ends in the netlist")
    return lines[start:end + 1]


def defines(netlist_text, cell):
    """Whether the netlist defines subcircuit `cell`."""
    return any(re.match(rf"\s*\.subckt\s+{cell}\s", line, re.I) for line in lb.statements(netlist_text))


def split_copy(netlist_text, cell, port, select, expose=()):
    """A copy of subcircuit `cell`, named cell_split, with the extra ports `expose` (inner
    nets that the bench must reach, such as the loop's net itself) and `port`: in each
    instance line for which select(words) gives a word index, that word (the gate on the
    loop's net) becomes `port`. select may raise lb.BenchError for a line that is not what the
    bench expects. Returns (the copy's text, the names of the instances moved)."""
    lines = subckt_lines(netlist_text, cell)
    head = lines[0].split()
    body, moved = [], []
    for line in lines[1:-1]:
        words = line.split()
        index = select(words) if words else None
        if index is not None:
            moved.append(words[0])
            words[index] = port
            line = " ".join(words)
        body.append(line)
    ports = head[2:] + [net for net in expose if net.lower() not in (word.lower() for word in head[2:])] + [port]
    return "\n".join([f".subckt {cell}_split {' '.join(ports)}", *body, f".ends {cell}_split"]) + "\n", moved


def is_mos(words):
    """A MOS instance as signoff's netlists write it: X<name> d g s b <model with 'fet'> ..."""
    return len(words) > 5 and words[0][:1].lower() in "xm" and "fet" in words[5].lower()


def double_injection(tv, ti):
    """The loop gain from the two injections (Ti = i_y/i_x)."""
    return (tv * ti - 1) / (tv + ti + 2)


def crossover(freq, t, what):
    """(unity-gain frequency, phase margin in degrees) of loop gain t over freq: the first
    fall through 0 dB, interpolated in log frequency; no crossing is an error."""
    freq, t = np.asarray(freq, float), np.asarray(t)
    db = 20 * np.log10(np.abs(t))
    index = np.nonzero((db[:-1] > 0) & (db[1:] <= 0))[0]
    if not len(index):
        raise lb.BenchError(f"{what}: the loop gain does not fall through 0 dB between {freq[0]:g} and {freq[-1]:g} Hz "
                            f"({db[0]:.1f} to {db[-1]:.1f} dB)")
    i = index[0]
    share = db[i] / (db[i] - db[i + 1])
    phase = np.degrees(np.unwrap(np.angle(t)))
    phase -= 360 * np.round(phase[0] / 360)  # followed from the lowest frequency, where a negative loop has 0 deg
    at = phase[i] + share * (phase[i + 1] - phase[i])
    return float(10 ** (np.log10(freq[i]) + share * (np.log10(freq[i + 1]) - np.log10(freq[i])))), float(180 + at)

"""Capacitor ratios and the wiring capacitance on vg and top, from the extracted core.

Reads the netlist that `signoff extract signoff/integ_core.toml integ_core` writes
(build/extracted/integ_core.spice) and the kit's MIM parameters, and prints, at each
corner's capacitor corner (tt: nom, ss_cold: high, ff_hot: low):

  C_V = 2 Cu + C(cvb, top) + C(cvb, vg)         (a bottom plate's coupling to the
  C_A = 22 Cu + C(cab, top) + C(cab, vg)         summing node moves charge as the
  C_I = 16 Cu + C(vg, vint) + C(top, vint)       plate itself does; in phi2 top is vg)

and the ratios C_A/C_V and C_I/C_V against 11 and 8, then every wiring capacitance on
vg and on top. Cu = ca (W + dw)(L + dw), the kit's cap_mim_m3_1 model.

    python3 layout/parasitics.py [build/extracted/integ_core.spice]
"""

import os
import re
import sys
from collections import defaultdict
from pathlib import Path

UNITS = {"f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9, "": 1.0}
W = L = 4.85  # lt_caps' unit (um)


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)([fpan]?)F?", text)
    if not match:
        raise ValueError(f"not a capacitance: {text!r}")
    return float(match[1]) * UNITS[match[2]]


# Each array capacitor: its units of Cu and the wiring that counts with it (module docstring).
ARRAY = {"C_V": (2, (("cvb", "top"), ("cvb", "vg"))),
         "C_A": (22, (("cab", "top"), ("cab", "vg"))),
         "C_I": (16, (("vg", "vint"), ("top", "vint")))}


def capacitor_lines(lines, where):
    """{(net, net): F} of the capacitors ('C a b value') among lines, net pairs sorted; a
    capacitor line of another form is a ValueError naming where and the line's number."""
    caps = defaultdict(float)
    for number_line, line in enumerate(lines, 1):
        if line[:1].upper() == "C":
            words = line.split()
            if len(words) != 4:
                raise ValueError(f"{where}:{number_line}: a capacitor line that is not 'C a b value': {line!r}")
            caps[tuple(sorted(words[1:3]))] += number(words[3])
    return caps


def array_wiring(caps):
    """The wiring capacitance that counts with each array capacitor: {"C_V": F, "C_A": F, "C_I": F}."""
    c = lambda a, b: caps.get(tuple(sorted((a, b))), 0.0)
    return {name: sum(c(a, b) for a, b in pairs) for name, (_, pairs) in ARRAY.items()}


def array_capacitors(caps, cu):
    """C_V, C_A and C_I (F): their units of Cu and their wiring."""
    wiring = array_wiring(caps)
    return {name: units * cu + wiring[name] for name, (units, _) in ARRAY.items()}


def couplings(path):
    """{(net, net): F} of the extracted netlist's capacitors (sorted net pairs)."""
    lines = Path(path).read_text().splitlines()
    if not any(line.startswith(".subckt integ_core ") for line in lines):
        raise SystemExit(f"{path}: no .subckt integ_core line (run signoff extract first)")
    try:
        caps = capacitor_lines(lines, path)
    except ValueError as error:
        raise SystemExit(str(error)) from None
    if not caps:
        raise SystemExit(f"{path}: no capacitor lines: was it extracted with parasitics?")
    return caps


def kit_cu(corner):
    """The unit's capacitance (F) at a capacitor corner (nom, high, low), from the kit's parameters."""
    path = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/continuous", f"parameters_cap_{corner}.spice")
    text = path.read_text()
    values = {}
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        match = re.search(rf"\.param\s+{name}\s*=\s*\{{([^}}]*)\}}", text)
        if not match:
            raise SystemExit(f"{path}: no parameter {name}")
        values[name] = eval(match[1], {"corner_factor": 1.0})  # a plain arithmetic expression of the kit
    dw = values["sw_cap_mim_dw"] * 1e6
    return values["sw_cap_mim_ca"] * (W + dw) * (L + dw)


def main():
    caps = couplings(sys.argv[1] if len(sys.argv) > 1 else "build/extracted/integ_core.spice")
    for name, value in array_wiring(caps).items():
        print(f"parasitic on {name}: {value * 1e15:.3f} fF")
    for corner, kit in (("tt", "nom"), ("ss_cold", "high"), ("ff_hot", "low")):
        cu = kit_cu(kit)
        cv, ca, ci = array_capacitors(caps, cu).values()
        print(f"{corner}: Cu = {cu * 1e15:.2f} fF, C_A/C_V = {ca / cv:.4f} ({(ca / cv / 11 - 1) * 100:+.2f} %), "
              f"C_I/C_V = {ci / cv:.4f} ({(ci / cv / 8 - 1) * 100:+.2f} %)")
    for net in ("vg", "top"):
        pairs = sorted(((value, pair) for pair, value in caps.items() if net in pair), reverse=True)
        total = sum(value for value, _ in pairs)
        print(f"wiring capacitance on {net}: {total * 1e15:.2f} fF in all; largest: "
              + ", ".join(f"{(set(pair) - {net} or {net}).pop()} {value * 1e15:.2f}" for value, pair in pairs[:8]))


if __name__ == "__main__":
    main()

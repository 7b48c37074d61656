#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# mim_check.py  MIM sizes of the DAC against the kit rules
# ------------------------------------------------------------------------------
"""Reads every cap_cmim of a netlist and holds it to the MIM rules.

The DAC is not drawn yet, so DRC cannot see its capacitors. Rules MIM.a
(width at least 1.14 um), MIM.f (area at least 1.30 um2) and MIM.g (area at
most 5625 um2) are taken from the kit's design rules. The capacitance of
an instance follows the kit's cap_cmim model, area plus perimeter term.
"""

import argparse
import dataclasses
import re
import sys
from pathlib import Path

MIN_WIDTH = 1.14e-6
MIN_AREA = 1.30e-12
MAX_AREA = 5625e-12
UNIT_F = 2.150e-15
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "": 1.0}


class NetlistError(Exception):
    pass


@dataclasses.dataclass
class Capacitor:
    name: str
    top: str
    bottom: str
    width: float
    length: float
    copies: int


def number(text):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)(meg|[tgkmunpf]?)[a-z]*", text.lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match[1]) * SCALES[match[2]]


def read_capacitors(path):
    """Every cap_cmim instance, with its two nets as written."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}")
    text = re.sub(r"\n\+", " ", text)
    found = []
    for line in text.split("\n"):
        words = line.split("$")[0].split()
        if not words or not words[0].lower().startswith("x") or "cap_cmim" not in [word.lower() for word in words]:
            continue
        model = [word.lower() for word in words].index("cap_cmim")
        values = dict(word.lower().split("=", 1) for word in words[model + 1:] if "=" in word)
        if "w" not in values or "l" not in values:
            raise NetlistError(f"{path}: {words[0]} has no w or l")
        found.append(Capacitor(words[0], words[1], words[2], number(values["w"]), number(values["l"]),
                               int(number(values.get("m", "1")))))
    if not found:
        raise NetlistError(f"{path}: no cap_cmim")
    return found


def rule_faults(capacitor):
    faults = []
    if min(capacitor.width, capacitor.length) < MIN_WIDTH - 1e-12:
        faults.append(f"MIM.a width {min(capacitor.width, capacitor.length) * 1e6:.3f} um")
    area = capacitor.width * capacitor.length
    if area < MIN_AREA - 1e-18:
        faults.append(f"MIM.f area {area * 1e12:.4f} um2")
    if area > MAX_AREA:
        faults.append(f"MIM.g area {area * 1e12:.1f} um2")
    if capacitor.copies != 1:
        faults.append(f"m= {capacitor.copies} copies share one mismatch draw")
    return faults


def kit_coefficients(pdk_root, section="cap_typ"):
    """Area (F/um2) and perimeter (F/um) coefficients of cap_cmim at a corner."""
    folder = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    try:
        corners = (folder / "cornerCAP.lib").read_text()
        model = (folder / "capacitors_mod.lib").read_text()
    except OSError as error:
        raise NetlistError(f"kit models: {error}")
    body = re.search(rf"(?ims)^\.lib {section}\s*$(.*?)^\.endl", corners)
    area = body and re.search(r"cap_carea\s*=\s*(\S+)", body[1])
    perimeter = re.search(r"cmim_core C \(.*CJSW=(\S+?)\)", model)
    if not area or not perimeter:
        raise NetlistError(f"kit models: no cap_carea in {section} or no CJSW in cmim_core")
    return number(area[1]), number(perimeter[1])


def capacitance(capacitor, coefficients):
    area, perimeter = coefficients
    width, length = capacitor.width * 1e6, capacitor.length * 1e6
    return area * width * length + perimeter * 2 * (width + length)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("netlist", nargs="?", default="circuits/cdac.spice")
    parser.add_argument("--pdk-root", default="/opt/pdk")
    args = parser.parse_args(argv)
    try:
        coefficients = kit_coefficients(args.pdk_root)
        capacitors = read_capacitors(args.netlist)
    except NetlistError as error:
        print(f"mim_check: {error}", file=sys.stderr)
        return 1
    faults = 0
    for capacitor in capacitors:
        problems = rule_faults(capacitor)
        faults += len(problems)
        units = capacitance(capacitor, coefficients) / UNIT_F
        print(f"{capacitor.name:10s} {capacitor.bottom:6s} w {capacitor.width * 1e6:8.3f} um  "
              f"l {capacitor.length * 1e6:8.3f} um  {units:9.3f} units  {'; '.join(problems) or 'ok'}")
    print(f"mim_faults = {faults}")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())

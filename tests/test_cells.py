import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
MOSFET = re.compile(r"sky130_fd_pr__[np]fet_\w+")
# diffusion extent beyond the gate in um, as the kit's xschem symbols take it
DIFFUSION_UM = 0.29
TOLERANCE = 1e-3


class JunctionError(Exception):
    pass


def cards(path):
    joined = []
    for number, text in enumerate(path.read_text().splitlines(), 1):
        text = re.split(r"\s[$;]", " " + text, maxsplit=1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not joined:
                raise JunctionError(f"{path.name}:{number}: continuation with nothing to continue")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + text[1:])
        else:
            joined.append((number, text))
    return joined


def mosfets(path):
    """(where, name, parameters) of each kit MOSFET instance in a SPICE file."""
    found = []
    for number, text in cards(path):
        tokens = re.sub(r"\s*=\s*", "=", text).lower().split()
        if tokens[0].startswith(".") or not any(MOSFET.fullmatch(token) for token in tokens):
            continue
        parameters = {}
        for token in tokens:
            if "=" in token:
                key, value = token.split("=", 1)
                try:
                    parameters[key] = float(value)
                except ValueError:
                    raise JunctionError(f"{path.name}:{number}: {tokens[0]} has {key}={value}, not a plain number in um")
        found.append((f"{path.name}:{number}", tokens[0], parameters))
    return found


def expected(width, fingers):
    finger = width / fingers
    drains, sources = int((fingers + 1) / 2), int((fingers + 2) / 2)
    return {
        "ad": drains * finger * DIFFUSION_UM,
        "as": sources * finger * DIFFUSION_UM,
        "pd": 2 * drains * (finger + DIFFUSION_UM),
        "ps": 2 * sources * (finger + DIFFUSION_UM),
    }


def junction_errors(path):
    errors = []
    devices = mosfets(path)
    for where, name, parameters in devices:
        missing = [key for key in ("w", "ad", "as", "pd", "ps") if key not in parameters]
        if missing:
            errors.append(f"{where}: {name} gives no {', '.join(missing)}")
            continue
        fingers = parameters.get("nf", 1.0)
        if fingers < 1 or fingers != int(fingers):
            errors.append(f"{where}: {name} has nf={fingers:g}")
            continue
        for key, value in expected(parameters["w"], int(fingers)).items():
            if abs(parameters[key] - value) > TOLERANCE * value:
                errors.append(f"{where}: {name} has {key}={parameters[key]:g}, the rule gives {value:.5g}")
    return devices, errors


def test_every_cell_transistor_follows_the_junction_rule():
    total = 0
    errors = []
    for path in sorted((ROOT / "cells").glob("*.spice")):
        devices, found = junction_errors(path)
        total += len(devices)
        errors += found
    assert total > 0
    assert errors == []


def test_known_junction_values():
    # nf = 3 has two drains and two sources, nf = 4 two drains and three sources
    assert expected(25.0, 3) == pytest.approx({"ad": 4.8333, "as": 4.8333, "pd": 34.493, "ps": 34.493}, rel=1e-4)
    assert expected(40.0, 4) == pytest.approx({"ad": 5.8, "as": 8.7, "pd": 41.16, "ps": 61.74})
    assert expected(0.42, 1) == pytest.approx({"ad": 0.1218, "as": 0.1218, "pd": 1.42, "ps": 1.42})


def test_a_broken_perimeter_is_found():
    devices, errors = junction_errors(CASES / "junction_broken.spice")
    assert [name for _, name, _ in devices] == ["xone", "xfour", "xodd", "xshort"]
    assert errors == ["junction_broken.spice:7: xshort has pd=4.58, the rule gives 8.58"]


def test_swapped_drain_and_source_are_found(tmp_path):
    path = tmp_path / "swapped.spice"
    path.write_text("xswap a b 0 0 sky130_fd_pr__nfet_01v8 w=40 l=4 nf=4 ad=8.7 as=5.8 pd=61.74 ps=41.16\n")
    _, errors = junction_errors(path)
    assert [error.split(" has ")[1].split("=")[0] for error in errors] == ["ad", "as", "pd", "ps"]


def test_missing_or_garbled_geometry_fails(tmp_path):
    path = tmp_path / "missing.spice"
    path.write_text("xbare a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29\n")
    assert junction_errors(path)[1] == ["missing.spice:1: xbare gives no pd, ps"]
    path.write_text("xunit a b 0 0 sky130_fd_pr__nfet_01v8 w=1u l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58\n")
    with pytest.raises(JunctionError, match="xunit has w=1u, not a plain number in um"):
        junction_errors(path)

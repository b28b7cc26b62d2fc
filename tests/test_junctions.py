import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FIN_PITCH = 27e-9
GATE_PITCH = 54e-9
KEYS = ("asej", "adej", "psej", "pdej")


def expected(nfin):
    area = nfin * FIN_PITCH * GATE_PITCH / 2
    perimeter = nfin * FIN_PITCH + GATE_PITCH
    return {"asej": area, "adej": area, "psej": perimeter, "pdej": perimeter}


def check_line(line):
    """Raise ValueError unless a transistor line carries the junction rule."""
    body = line.split(";")[0].split()
    if len(body) < 7:
        raise ValueError(f"garbled transistor line: {line}")
    params = {}
    for token in body[6:]:
        name, sep, value = token.partition("=")
        if not sep or not value:
            raise ValueError(f"garbled parameter {token!r}: {line}")
        params[name.lower()] = value
    if "nfin" not in params or not params["nfin"].isdigit():
        raise ValueError(f"no fin count: {line}")
    want = expected(int(params["nfin"]))
    for key in KEYS:
        if key not in params:
            raise ValueError(f"no {key}: {line}")
        try:
            value = float(params[key])
        except ValueError:
            raise ValueError(f"garbled {key}: {line}") from None
        if abs(value - want[key]) > 1e-3 * want[key]:
            raise ValueError(f"{key}={value:g}, rule gives {want[key]:g}: {line}")


def transistor_lines():
    files = sorted((ROOT / "circuits").glob("*.sp")) + sorted((ROOT / "benches").glob("*.sp"))
    assert files, "no netlists found"
    for path in files:
        for number, line in enumerate(path.read_text().splitlines(), 1):
            if re.match(r"^\s*[Nn]\S*\s", line):
                yield f"{path.name}:{number}", line


def test_every_transistor_has_junctions():
    lines = list(transistor_lines())
    assert len(lines) > 100
    bad = []
    for where, line in lines:
        try:
            check_line(line)
        except ValueError as error:
            bad.append(f"{where}: {error}")
    assert not bad, "\n".join(bad)


GOOD = ("Nx d g s vss nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 "
        "psej=1.62e-07 pdej=1.62e-07 ; note")


def test_rule_line_passes():
    check_line(GOOD)


@pytest.mark.parametrize("line", [
    GOOD.replace(" pdej=1.62e-07", ""),
    GOOD.replace("asej=2.916e-15", "asej=5.832e-15"),
    GOOD.replace("psej=1.62e-07", "psej=abc"),
    GOOD.replace("nfin=4", "nfin="),
    "Nx d g s",
    GOOD.replace("psej=1.62e-07", "psej"),
])
def test_missing_wrong_or_garbled_fails(line):
    with pytest.raises(ValueError):
        check_line(line)


DECK_LINE = re.compile(r'"(N\w*\s[^"]*?\b[np]mos_\w+[^"]*)"')


def test_every_bench_transistor_has_junctions():
    files = sorted((ROOT / "krasp").rglob("*.py"))
    bad, seen = [], 0
    for path in files:
        for number, line in enumerate(path.read_text().splitlines(), 1):
            for text in DECK_LINE.findall(line):
                seen += 1
                where = f"{path.name}:{number}"
                if "{" in text:
                    if "junctions(" not in text:
                        bad.append(f"{where}: templated line without spice.junctions: {text}")
                    continue
                try:
                    check_line(text)
                except ValueError as error:
                    bad.append(f"{where}: {error}")
    assert seen > 5
    assert not bad, "\n".join(bad)


def test_junction_helper_follows_the_rule():
    from krasp.spice import junctions
    check_line(f"Nx d g s vss nmos_rvt l=20n nfin=12 {junctions(12)}")

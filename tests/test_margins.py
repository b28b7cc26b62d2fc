import pytest

from krasp import margins

LIMITS = """
[[spec]]
name = "ring_high"
figure = "ring.fmax_ghz"
min = 4.4
unit = "GHz"

[[spec]]
name = "jitter_ss"
figure = "model.jitter_ss_ps"
max = 4
unit = "ps rms"

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 20
"""


def write(spec, bench, corner, text):
    folder = spec / bench / corner
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def case(tmp_path, jitter_2x="4.5"):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    spec = tmp_path / "spec"
    for corner in margins.CORNERS:
        write(spec, "ring", corner, "log line\nfmax_ghz = 5.0\n")
        write(spec, "ring_wire2x", corner, "fmax_ghz = 4.8\n")
        write(spec, "model", corner, "jitter_ss_ps = 3.0\n")
        write(spec, "model_wire2x", corner, f"jitter_ss_ps = {jitter_2x}\n")
    return spec, limits


def test_rows_pair_1x_with_2x_and_flag_a_miss(tmp_path):
    spec, limits = case(tmp_path)
    lines, missed = margins.table(spec, limits)
    assert len(lines) == 2 + 2 * 3
    ring = [line for line in lines if line.startswith("| ring_high") and "| ss |" in line][0]
    assert "| 5 | 4.8 | -0.2 | +0.6 | +0.4 |" in ring
    assert missed == ["jitter_ss at tt", "jitter_ss at ss", "jitter_ss at ff"]


def test_a_missing_log_or_figure_fails(tmp_path):
    spec, limits = case(tmp_path)
    (spec / "model_wire2x" / "ff" / "command.log").write_text("other = 1\n")
    with pytest.raises(margins.MarginError, match="printed no"):
        margins.table(spec, limits)
    (spec / "model_wire2x" / "ff" / "command.log").unlink()
    with pytest.raises(margins.MarginError, match="missing"):
        margins.table(spec, limits)

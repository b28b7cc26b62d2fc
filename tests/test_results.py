import pytest

from krasp import results
from krasp.margins import MarginError


def fill(root, skip=None):
    for title, rows in results.TABLES:
        for _, _, bench, figure, _ in rows:
            names = figure if isinstance(figure, tuple) else (figure,)
            for corner, value in zip(results.CORNERS, (1.25, -2.5, 3.0)):
                path = root / bench / corner / "command.log"
                path.parent.mkdir(parents=True, exist_ok=True)
                text = path.read_text() if path.exists() else ""
                for name in names:
                    if name != skip:
                        text += f"{name} = {value}\n"
                path.write_text(text)


def test_tables_carry_each_corner_in_order(tmp_path):
    fill(tmp_path)
    text = results.tables(tmp_path)
    assert "| jitter, sub-sampling, 100 kHz to 100 MHz (ps rms) | at most 4 (stretch 3) | 1.25 | -2.50 | 3.00 |" in text
    assert "| band and vctrl at 4.0 GHz (V) |  | 1, 1.250 | -2, -2.500 | 3, 3.000 |" in text


def test_missing_figure_fails(tmp_path):
    fill(tmp_path, skip="spacing_error_ps")
    with pytest.raises(MarginError):
        results.tables(tmp_path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(MarginError):
        results.tables(tmp_path)

import pytest

from krasp import cputable


def write(root, path, text):
    target = root / path
    target.parent.mkdir(parents=True)
    target.write_text(text)


def test_table_sums_each_bench_and_part(tmp_path):
    write(tmp_path, "spec/ring/tt/command.log", "fmin_ghz = 3\nbench_cpu_seconds = 400.4\n")
    write(tmp_path, "spec/ring/ss/command.log", "bench_cpu_seconds = 300\n")
    write(tmp_path, "faults/cp/run/spec/charge_pump/ff/command.log", "bench_cpu_seconds = 50\n")
    table = cputable.collect(tmp_path)
    assert table[("spec", "ring")] == {"tt": 400.4, "ss": 300.0}
    assert table[("fault cp", "charge_pump")] == {"ff": 50.0}
    text = cputable.markdown(table)
    assert "| spec | ring | 400 | 300 |  | 700 |" in text
    assert text.splitlines()[-1].endswith("750 |")


@pytest.mark.parametrize("text", ["", "bench_cpu_seconds = abc\n",
                                  "bench_cpu_seconds = 1\nbench_cpu_seconds = 2\n",
                                  "bench_cpu_seconds = -3\n"])
def test_missing_garbled_or_repeated_fails(text):
    with pytest.raises(cputable.TableError):
        cputable.cpu_seconds(text)


def test_empty_folder_fails(tmp_path):
    with pytest.raises(cputable.TableError):
        cputable.collect(tmp_path)

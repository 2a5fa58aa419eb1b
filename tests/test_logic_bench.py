import pytest

from beakion import logic_bench
from beakion.logic_bench import BenchError

LOG = """FAIL at 2947000 ns: frame 1: code 1, crossing 0
column_bench summary: checks = 678887 failures = 3 reset_unknowns = 1
../../tests/logic/column_bench.sv:393: $finish called at 376802500 (1ps)
"""


def test_summary_is_read():
    assert logic_bench.read_summary(LOG) == (3, 1)


@pytest.mark.parametrize("text", [
    "",
    LOG.replace("column_bench summary", "column_bench summry"),
    LOG.replace("failures = 3", "failures = x"),
    LOG.replace("reset_unknowns = 1", "reset_unknowns ="),
    LOG.replace("reset_unknowns = 1", "reset_unknowns = 1 extra"),
    LOG.replace("checks = 678887", "checks = 0"),
    LOG + "column_bench summary: checks = 5 failures = 0 reset_unknowns = 0\n",
])
def test_missing_or_garbled_summary_fails(text):
    with pytest.raises(BenchError):
        logic_bench.read_summary(text)


BANK_LOG = """FAIL at 81502 ns: frame 5 column 63: code 64, answer 2.40 ns after edge 63
bank_bench summary: checks = 824419 failures = 2 reset_unknowns = 0
../../tests/logic/bank_bench.sv:399: $finish called at 429602500 (1ps)
"""


def test_bank_summary_is_read():
    assert logic_bench.read_summary(BANK_LOG, "bank_bench") == (2, 0)


def test_summary_of_the_other_bench_fails():
    with pytest.raises(BenchError):
        logic_bench.read_summary(BANK_LOG, "column_bench")
    with pytest.raises(BenchError):
        logic_bench.read_summary(LOG, "bank_bench")


def test_failures_of_both_benches_add_up(tmp_path, monkeypatch):
    results = {"column_bench": (3, 1), "bank_bench": (2, 0)}
    monkeypatch.setattr(logic_bench, "bench", lambda folder, name: results[name])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    lines = []
    monkeypatch.setattr("builtins.print", lambda *args, **kwargs: lines.append(" ".join(map(str, args))))
    assert logic_bench.main() == 0
    assert "failures = 5" in lines
    assert "reset_unknowns = 1" in lines


def test_a_bench_that_stops_fails_the_whole(tmp_path, monkeypatch):
    def bench(folder, name):
        if name == "bank_bench":
            raise BenchError("vvp exited with 1")
        return (0, 0)
    monkeypatch.setattr(logic_bench, "bench", bench)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    lines = []
    monkeypatch.setattr("builtins.print", lambda *args, **kwargs: lines.append(" ".join(map(str, args))))
    assert logic_bench.main() == 1
    assert not any(line.startswith("failures =") for line in lines)

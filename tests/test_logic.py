import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from letra import logic  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
SEARCH = (CASES / "trim_search_bench.log").read_text()
RESET = (CASES / "trim_reset_bench.log").read_text()
NAMES = ["failures", "searches", "split_votes", "step_uv", "noise_uv"]


def load_bench():
    spec = importlib.util.spec_from_file_location("trim_logic", ROOT / "benches/trim_logic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_counts_of_a_known_output():
    assert logic.counts(SEARCH, NAMES) == {"failures": 2, "searches": 52, "split_votes": 201, "step_uv": 1500,
                                           "noise_uv": 300}
    assert logic.counts(RESET, ["reset_unknowns"]) == {"reset_unknowns": 2}


@pytest.mark.parametrize("line", ["failures = 2x", "failures = ", "failures = -1", "failures = 2.0"])
def test_a_garbled_count_fails(line):
    with pytest.raises(ValueError, match="garbled"):
        logic.counts(SEARCH.replace("failures = 2", line), NAMES)


@pytest.mark.parametrize("name", NAMES)
def test_a_missing_count_fails(name):
    text = "\n".join(line for line in SEARCH.splitlines() if not line.startswith(f"{name} ="))
    with pytest.raises(ValueError, match="no line"):
        logic.counts(text, NAMES)


def test_a_count_printed_twice_fails():
    with pytest.raises(ValueError, match="twice"):
        logic.counts(SEARCH + "failures = 0\n", NAMES)


def test_a_run_that_ended_early_fails():
    with pytest.raises(ValueError, match="finish"):
        logic.counts(SEARCH.replace("$finish called", "$fatal called"), NAMES)
    with pytest.raises(ValueError, match="no line"):
        logic.counts(SEARCH.split("failures")[0], NAMES)
    with pytest.raises(ValueError, match="nothing"):
        logic.counts("", NAMES)


def test_a_simulator_that_exits_with_an_error_fails(tmp_path):
    bench = load_bench()
    command = [sys.executable, "-c", f"print({SEARCH!r}); raise SystemExit(1)"]
    with pytest.raises(SystemExit):
        bench.run(command, tmp_path / "run.log")
    assert "failures = 2" in (tmp_path / "run.log").read_text()


def test_the_bench_needs_its_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_DIR"):
        load_bench().main()


def test_both_benches_pass_on_the_rtl(tmp_path):
    values, shown = load_bench().benches(tmp_path, 1.5e-3, 0.3e-3)
    assert shown == []
    assert values["failures"] == 0
    assert values["reset_unknowns"] == 0
    assert values["searches"] >= 40
    assert values["split_votes"] > 0
    assert (values["step_uv"], values["noise_uv"]) == (1500, 300)

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CROSSING_VVP = ROOT / "build/logic/tb_crossing.vvp"
UNRESET_PATCH = ROOT / "tests/cases/reset_en_unreset.patch"
LATENCY = re.compile(
    r"^latency n=(\d+) phase_ps=(-?\d+\.\d+) first_edge_ps=(-?\d+\.\d+) change_ps=(-?\d+\.\d+)$")


def make(target, *variables):
    result = subprocess.run(
        ["make", "-f", "mk/logic.mk", target, *variables],
        cwd=ROOT, capture_output=True, text=True, timeout=300,
    )
    return result.returncode, result.stdout + result.stderr


def test_logic_bench():
    returncode, output = make("test-logic")
    assert returncode == 0, output
    assert "logic test: 0 failures" in output
    assert "FAIL" not in output


def test_crossing():
    returncode, output = make("test-crossing")
    assert returncode == 0, output
    assert "FAIL" not in output
    log = (ROOT / "build/logic/tb_crossing.log").read_text().splitlines()
    assert log[-1] == "crossing test: 0 failures"

    lines = [line for line in log if line.startswith("latency ")]
    parsed = [LATENCY.match(line) for line in lines]
    assert lines and all(parsed), [line for line, match in zip(lines, parsed) if not match]
    phases = {}
    for match in parsed:
        n, phase, first, change = int(match[1]), float(match[2]), float(match[3]), float(match[4])
        assert phase not in phases.setdefault(n, {}), f"n={n} phase {phase} printed twice"
        phases[n][phase] = (first, change)
    assert sorted(phases) == [4, 5, 6]
    for n, sweep in phases.items():
        period = 20000.0 / n
        assert len(sweep) >= 16 and 0.0 in sweep
        assert max(sweep) < period
        for phase, (first, change) in sweep.items():
            # in the simulator the synchroniser always takes the first edge after the write
            assert 0 < first <= period, (n, phase, first)
            assert abs(change - first - 2 * period) < 0.01, (n, phase, first, change)
        # phases count from the rising reference edge, and the write comes 5 ns after it
        on_write = [phase for phase in sweep if abs(phase - 5000.0 % period) < 0.001]
        assert len(on_write) == 1, f"n={n} has no phase with an edge on the write"
        assert abs(sweep[on_write[0]][0] - period) < 0.01


def test_crossing_window_guard():
    # At N = 4 with dith_clk on the write, a slot is rewritten exactly two dith_clk
    # periods after the reader left it, so a guard of two periods must fail there alone.
    returncode, output = make(str(CROSSING_VVP.relative_to(ROOT)))
    assert returncode == 0, output
    result = subprocess.run(["vvp", "-n", str(CROSSING_VVP), "+guard=2"],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    log = (result.stdout + result.stderr).splitlines()
    failures = [line for line in log if line.startswith("FAIL")]
    assert failures, "a guard of two dith_clk periods passed"
    assert all(line.startswith("FAIL n=4 write") and "10000000 fs after the reader left it" in line
               for line in failures), failures
    assert f"crossing test: {len(failures)} failures" in log
    assert result.returncode != 0


def test_reset():
    returncode, output = make("test-reset")
    assert returncode == 0, output
    assert "FAIL" not in output
    log = (ROOT / "build/logic/tb_reset.log").read_text().splitlines()
    assert log[-1] == "reset test: 0 failures"


def test_reset_catches_unreset_flop(tmp_path):
    # the patch removes the reset of en, so the copy must fail the reset test on en alone
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "-d", str(tmp_path), "-i", str(UNRESET_PATCH)],
                             capture_output=True, text=True, timeout=60)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    sources = " ".join(str(path) for path in sorted((tmp_path / "rtl").glob("*.sv")))
    returncode, output = make("test-reset", f"LOGIC_RTL={sources}", f"LOGIC_BUILD={tmp_path / 'build'}")
    assert returncode != 0, output
    log = (tmp_path / "build/tb_reset.log").read_text().splitlines()
    failures = [line for line in log if line.startswith("FAIL")]
    assert failures and all(line.startswith("FAIL en unknown") for line in failures), failures[:5]
    assert log[-1] == f"reset test: {len(failures)} failures"


def test_ctrl():
    returncode, output = make("test-ctrl")
    assert returncode == 0, output
    assert "FAIL" not in output
    assert (ROOT / "build/logic/tb_ctrl.log").read_text().splitlines()[-1] == "ctrl test: 0 failures"


def test_lint_ctrl():
    returncode, output = make("lint-ctrl")
    assert returncode == 0, output
    assert re.search(r"^cauvet_ctrl cells: \d+$", output, re.MULTILINE), output

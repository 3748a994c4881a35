import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CROSSING_VVP = ROOT / "build/logic/tb_crossing.vvp"
LATENCY = re.compile(
    r"^latency n=(\d+) phase_ps=(-?\d+\.\d+) first_edge_ps=(-?\d+\.\d+) change_ps=(-?\d+\.\d+)$")


def make(target):
    result = subprocess.run(
        ["make", "-f", "mk/logic.mk", target],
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


def test_crossing_retiming_capture_straddles_change():
    # With the ring's rise 50 ps after dith_clk's instead of 150 ps before it, the fine1 flops
    # take the lines before they change and the fine2 flops after, which the test must catch.
    returncode, output = make(str(CROSSING_VVP.relative_to(ROOT)))
    assert returncode == 0, output
    result = subprocess.run(["vvp", "-n", str(CROSSING_VVP), "+divider=-50000"],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    log = (result.stdout + result.stderr).splitlines()
    failures = [line for line in log if line.startswith("FAIL")]
    assert any("moved between the fine1 and fine2 captures" in line for line in failures), failures[:5]
    assert result.returncode != 0

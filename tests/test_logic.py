import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_logic_bench():
    result = subprocess.run(
        ["make", "-f", "mk/logic.mk", "test-logic"],
        cwd=ROOT, capture_output=True, text=True, timeout=300,
    )
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "logic test: 0 failures" in output
    assert "FAIL" not in output

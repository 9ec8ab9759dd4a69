# ============================================================================
# test_logic_benches.py  Sequencer benches on sound and broken RTL
# ============================================================================

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FILES = ["benches/logic.sh", "benches/seq_bench.sv", "benches/seq_reset.sv", "rtl/arosh_seq.sv"]


def run_bench(tmp_path, bench, old=None, new=None, drop_rtl=False):
    """Runs one bench on a copy of the RTL, changed by one replacement."""
    for name in FILES:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    rtl = tmp_path / "rtl/arosh_seq.sv"
    if old is not None:
        text = rtl.read_text()
        assert text.count(old) == 1
        rtl.write_text(text.replace(old, new))
    if drop_rtl:
        rtl.unlink()
    result = subprocess.run(
        ["sh", str(tmp_path / "benches/logic.sh"), bench],
        capture_output=True, text=True, timeout=120,
        env={"PATH": os.environ["PATH"], "SIGNOFF_DIR": str(tmp_path / "run")},
    )
    figures = {m[0]: int(m[1]) for m in re.findall(r"^(\w+) = (\d+)$", result.stdout, re.M)}
    return result.returncode, figures


def test_sound_sequencer_passes(tmp_path):
    status, figures = run_bench(tmp_path, "seq_bench")
    assert status == 0
    assert figures["failures"] == 0
    assert figures["checks"] > 100000


def test_halved_timeout_fails(tmp_path):
    status, figures = run_bench(tmp_path, "seq_bench", "FiredCycles = 100", "FiredCycles = 50")
    assert status == 0
    assert figures["failures"] > 0


def test_inverted_shift_fails(tmp_path):
    status, figures = run_bench(tmp_path, "seq_bench", "&& cfg_shd)", "&& !cfg_shd)")
    assert status == 0
    assert figures["failures"] > 0


def test_reset_leaves_no_unknown(tmp_path):
    status, figures = run_bench(tmp_path, "seq_reset")
    assert status == 0
    assert figures["unknown_outputs"] == 0
    assert figures["checks"] > 0


def test_gate_without_reset_is_unknown(tmp_path):
    status, figures = run_bench(tmp_path, "seq_reset", "      gate        <= 1'b0;\n", "")
    assert status == 0
    assert figures["unknown_outputs"] > 0


def test_missing_rtl_fails(tmp_path):
    status, figures = run_bench(tmp_path, "seq_bench", drop_rtl=True)
    assert status != 0
    assert "failures" not in figures


def test_garbled_rtl_fails(tmp_path):
    status, figures = run_bench(tmp_path, "seq_reset", "  always_comb begin", "  always_comb begin (")
    assert status != 0
    assert "unknown_outputs" not in figures


def test_unknown_bench_fails(tmp_path):
    status, figures = run_bench(tmp_path, "seq_nothing")
    assert status != 0
    assert figures == {}

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from dewtap import channel

ROOT = Path(__file__).resolve().parent.parent


def test_loss_at_1ghz_matches_network():
    s21 = channel.network(np.array([1e9])).s[0, 1, 0]
    assert abs(channel.loss_db(1e9) - (-20 * np.log10(abs(s21)))) < 0.1


def test_loss_grows_with_frequency():
    freqs_hz = np.linspace(10e6, 10e9, 200)
    loss = [channel.loss_db(f) for f in freqs_hz]
    assert np.all(np.diff(loss) > 0)


def test_bench_fails_without_netlist(tmp_path):
    absent = tmp_path / "channel.spice"
    result = subprocess.run(
        [sys.executable, str(ROOT / "benches" / "channel.py"), str(absent)],
        cwd=ROOT, capture_output=True, text=True,
        env={**os.environ, "SIGNOFF_DIR": str(tmp_path / "run")})
    assert result.returncode != 0
    assert "loss_1ghz_db" not in result.stdout

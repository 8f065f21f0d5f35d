# ============================================================================
# test_wake_measure.py   wake error read from code and done waveforms
# ============================================================================

from pathlib import Path

import pytest

from mactools import ngrun

ROOT = Path(__file__).resolve().parent.parent


def deck(tmp_path, codes, pulses=3):
    """Code steps to each value 20 ns before a 10 ns done pulse."""
    code, done = ["0n 0"], ["0n 0"]
    for index, value in enumerate(codes):
        start = 100 + 100 * index
        code += [f"{start - 20}n {code[-1].split()[1]}", f"{start - 19.9}n {value}"]
        if index < pulses:
            done += [f"{start}n 0", f"{start + 0.1}n 1", f"{start + 10}n 1", f"{start + 10.1}n 0"]
    text = ["* wake measure check",
            f"Vcode code 0 pwl({' '.join(code)})",
            f"Vdone done 0 pwl({' '.join(done)})",
            f".include {ROOT}/benches/wake_measure.inc",
            ".tran 1n 500n", ".end"]
    path = tmp_path / "wake_check.sp"
    path.write_text("\n".join(text) + "\n")
    return path


@pytest.mark.parametrize("codes, error", [((3, 15, 12), 3), ((3, 12, 15), 3), ((9, 15, 15), 0)])
def test_known_wake_error(tmp_path, codes, error):
    found = ngrun.run(deck(tmp_path, codes), "tt", tmp_path / "run")
    assert found["code_steady"] == codes[1]
    assert found["code_wake"] == codes[2]
    assert found["wake_error_lsb"] == pytest.approx(error)


def test_missing_wake_frame_fails(tmp_path):
    with pytest.raises(SystemExit):
        ngrun.run(deck(tmp_path, (3, 15, 12), pulses=2), "tt", tmp_path / "run")

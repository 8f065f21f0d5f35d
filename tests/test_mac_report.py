# ============================================================================
# test_mac_report.py   codes read back from a column log
# ============================================================================

import pytest

from mactools import mac_report

LOW = ((1,) * 16, (1,) * 16)       # S = 16, D = 1
HIGH = ((15,) * 16, (15,) * 16)    # S = 3600, D = 29


def log(*values, start=171.1):
    lines = [f"code_{i}               =  {v:.6e}" for i, v in enumerate(values)]
    lines.append(f"frame_start_ns      =  {start:.6e}")
    return "\n".join(lines) + "\n"


def test_codes_read_in_frame_order():
    text = "code_1 = 2.900000e+01\nnoise line\ncode_0 = 1.000000e+00\n"
    assert mac_report.read_codes(text, 2) == [1, 29]


def test_worst_in_both_orders(tmp_path, capsys):
    vectors = tmp_path / "v.txt"
    for order, codes in (((LOW, HIGH), (1.0, 26.0)), ((HIGH, LOW), (26.0, 1.0))):
        vectors.write_text("\n".join(" ".join(map(str, x + w)) for x, w in order) + "\n")
        run = tmp_path / "run.log"
        run.write_text(log(*codes))
        mac_report.main([str(vectors), "--log", str(run)])
        assert capsys.readouterr().out.strip() == "code_error_lsb = 3"


def test_half_scale_code_is_caught(tmp_path, capsys):
    vectors = tmp_path / "v.txt"
    vectors.write_text(" ".join(map(str, HIGH[0] + HIGH[1])) + "\n")
    run = tmp_path / "run.log"
    run.write_text(log(14.0))
    mac_report.main([str(vectors), "--log", str(run)])
    assert capsys.readouterr().out.strip() == "code_error_lsb = 15"


@pytest.mark.parametrize("text", [
    "",
    "code_0 = 1.0\n",
    "code_0 = 1.0\ncode_1 = 14.5\n",
    "code_0 = 1.0\ncode_1 = nan\n",
    "code_0 = 1.0\ncode_1 = 2.0\ncode_2 = 3.0\n",
    "code_0 = 1.0\ncode_0 = 2.0\ncode_1 = 2.0\n",
])
def test_garbled_or_missing_codes_fail(text):
    with pytest.raises(mac_report.ReportError):
        mac_report.read_codes(text, 2)


def test_missing_log_fails(tmp_path):
    vectors = tmp_path / "v.txt"
    vectors.write_text(" ".join(map(str, LOW[0] + LOW[1])) + "\n")
    with pytest.raises(SystemExit):
        mac_report.main([str(vectors), "--log", str(tmp_path / "absent.log")])


@pytest.mark.parametrize("start", [161.1, 181.1])
def test_misaligned_run_fails(tmp_path, start):
    vectors = tmp_path / "v.txt"
    vectors.write_text(" ".join(map(str, LOW[0] + LOW[1])) + "\n")
    run = tmp_path / "run.log"
    run.write_text(log(1.0, start=start))
    with pytest.raises(SystemExit, match="not aligned"):
        mac_report.main([str(vectors), "--log", str(run)])


def test_missing_frame_start_fails(tmp_path):
    vectors = tmp_path / "v.txt"
    vectors.write_text(" ".join(map(str, LOW[0] + LOW[1])) + "\n")
    run = tmp_path / "run.log"
    run.write_text("code_0 = 1.0\n")
    with pytest.raises(SystemExit, match="frame_start_ns"):
        mac_report.main([str(vectors), "--log", str(run)])

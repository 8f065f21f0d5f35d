# ============================================================================
# test_vectors.py   vector files
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

from mactools import vectors

ROOT = Path(__file__).resolve().parent.parent
LINE = " ".join(["1"] * 16 + ["2"] * 16)


def test_committed_file_is_the_generator_output():
    text = vectors.format_vectors(vectors.generate(7), ())
    committed = (ROOT / "vectors" / "seed7.txt").read_text()
    body = [line for line in committed.splitlines() if not line.startswith("#")]
    assert body == [line for line in text.splitlines() if not line.startswith("#")]


def test_seed7_has_zero_and_full_scale():
    loaded = vectors.load(ROOT / "vectors" / "seed7.txt")
    assert len(loaded) == 8
    assert loaded[0] == ((0,) * 16, (0,) * 16)
    assert loaded[1] == ((15,) * 16, (15,) * 16)


def test_inputs_come_before_weights():
    values = list(range(16)) + [15 - v for v in range(16)]
    loaded = vectors.parse(" ".join(map(str, values)))
    assert loaded[0][0][0] == 0 and loaded[0][0][15] == 15
    assert loaded[0][1][0] == 15 and loaded[0][1][15] == 0


def test_comments_and_blank_lines():
    text = "# header\n\n" + LINE + "   # trailing\n"
    assert len(vectors.parse(text)) == 1


@pytest.mark.parametrize("text, words", [
    (" ".join(["1"] * 31), "31 values"),
    (LINE + " 3", "33 values"),
    (LINE.replace("2", "16", 1), "outside"),
    (LINE.replace("1", "-1", 1), "outside"),
    (LINE.replace("1", "x", 1), "not a decimal"),
    (LINE.replace("1", "1.5", 1), "not a decimal"),
    ("# only a comment\n", "no vectors"),
])
def test_malformed_input_names_its_line(text, words):
    with pytest.raises(vectors.VectorError, match=words):
        vectors.parse("# first\n" + text, "case.txt")
    if "values" in words or "outside" in words or "decimal" in words:
        with pytest.raises(vectors.VectorError, match="case.txt:2"):
            vectors.parse("# first\n" + text, "case.txt")


def test_missing_file_fails(tmp_path):
    with pytest.raises(vectors.VectorError):
        vectors.load(tmp_path / "absent.txt")


def test_cases_are_well_formed():
    for path in sorted((ROOT / "tests" / "cases").glob("*.txt")):
        assert vectors.load(path)


def test_committed_sweep_is_the_generator_output():
    text = vectors.format_vectors(vectors.sweep(seed=11), ())
    committed = (ROOT / "tests" / "cases" / "code_sweep.txt").read_text()
    body = [line for line in committed.splitlines() if not line.startswith("#")]
    assert body == [line for line in text.splitlines() if not line.startswith("#")]


def test_sweep_sums_sit_in_the_middle_of_their_codes():
    for code, (inputs, weights) in zip(vectors.SWEEP_CODES, vectors.sweep(seed=11)):
        total = sum(x * w for x, w in zip(inputs, weights))
        assert total // vectors.STEP + 1 == code
        assert abs(total - (vectors.STEP * (code - 1) + vectors.STEP // 2)) <= vectors.STEP // 4


def test_closest_weights_hits_the_target_or_says_none():
    inputs = [13, 14] + [15] * 14
    weights = vectors.closest_weights(np.array(inputs), [13] * 16, 3008)
    assert sum(x * w for x, w in zip(inputs, weights)) == 3008
    assert vectors.closest_weights(np.array([15] * 16), [15] * 16, 3520) is None

# =============================================================================
# test_merge_fingers.py          parallel fingers of an extracted netlist
# =============================================================================
import collections
import pathlib
import subprocess
import sys

import pytest

ROOT   = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "merge_fingers.py"
CASES  = ROOT / "tests" / "cases" / "merge_fingers"

sys.path.insert(0, str(ROOT / "scripts"))
import merge_fingers  # noqa: E402


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            values = dict(word.split("=") for word in words if "=" in word)
            nets = [word for word in words[1:] if "=" not in word]
            found[tuple(nets) + (values.get("l"),)] = values
    return found


def test_fingers_join_with_their_areas_on_the_right_nets():
    merged = devices(merge_fingers.merge((CASES / "fingers.spice").read_text()))
    assert len(merged) == 2
    joined = merged[("d", "g", "s", "b", "sky130_fd_pr__nfet_01v8", "1")]
    long = [values for values in merged.values() if values["l"] == "2"]
    assert len(long) == 1 and long[0]["nf"] == "1"
    assert joined["l"] == "1" and joined["nf"] == "3"
    assert float(joined["w"]) == pytest.approx(6.0)
    assert float(joined["ad"]) == pytest.approx(0.5 + 0.2 + 0.1)
    assert float(joined["as"]) == pytest.approx(0.4 + 0.3 + 0.7)
    assert float(joined["pd"]) == pytest.approx(3 + 1.5 + 0.5)
    assert float(joined["ps"]) == pytest.approx(2 + 1 + 4)


def test_wiring_capacitors_are_kept():
    text = merge_fingers.merge((CASES / "fingers.spice").read_text())
    assert "Cw0 d s 1.5e-16" in text


def test_dummies_are_dropped_and_real_devices_kept():
    merged = devices(merge_fingers.merge((CASES / "dummies.spice").read_text()))
    assert set(merged) == {("a", "b", "sky130_fd_pr__cap_mim_m3_1", "22.2"),
                           ("a", "vss", "b", "vss", "sky130_fd_pr__nfet_01v8", "1")}


@pytest.mark.parametrize("case, message", [
    ("no_width.spice", "without w"),
    ("no_ends.spice", "has no .ends"),
    ("empty.spice", "no subcircuit"),
])
def test_bad_netlists_fail(tmp_path, case, message):
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASES / case),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode == 1
    assert message in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode == 1


def widths(path):
    total = collections.Counter()
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("X") and "fet" in line:
            values = dict(word.split("=") for word in words if "=" in word)
            if len(set(words[1:5])) > 1:
                total[(words[5], values["l"])] += float(values["w"])
    return total


def test_built_netlist_keeps_every_width():
    extracted = ROOT / "build" / "extracted" / "sdm_int1.spice"
    merged = ROOT / "build" / "extracted" / "sdm_int1_merged.spice"
    assert extracted.exists() and merged.exists(), "run make extract first"
    before, after = widths(extracted), widths(merged)
    assert before.keys() == after.keys()
    for key in before:
        assert after[key] == pytest.approx(before[key])

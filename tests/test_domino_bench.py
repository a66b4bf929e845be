"""The domino bench: its deck, its reader on written folders, and its leakage against a hand sum."""
from pathlib import Path

import pytest

from ubod.benches import domino, glitch

from glitch_folders import FULL, STEP, write_folder
from plain_ngspice import header, kit_root, ngspice, start_up

ROOT = Path(__file__).resolve().parent.parent
DOR2_EXTRACTED = ROOT / "build/extracted/ub_dor2_1.spice"

# supply current in A, Z's highest level while waiting, evaluation-network current in A
LEAK = {"dor2": (80e-9, 0.001, None), "footless_bare": (-1e-11, 0.002, 8.6e-9),
        "footless_keeper": (24e-9, 0.001, 8.5e-9), "footed_keeper": (25e-9, 0.001, 8.5e-9)}


def leak_lines(values=LEAK):
    lines = []
    for short, (supply, top, evaluation) in values.items():
        lines += [f"leak {short} supply {supply:.6e}", f"leak {short} z {top:.6e}"]
        if evaluation is not None:
            lines.append(f"leak {short} eval {evaluation:.6e}")
    return lines


def thresholds(heights=None):
    heights = heights or {}
    return {f"{short}__z0_a0_b0_en1__a": (short, heights.get(short, 0.7), 0) for short in domino.STAGES}


def printed(text, name):
    for line in text.splitlines():
        if line.startswith(f"{name} = "):
            return float(line.split("=")[1])
    raise AssertionError(f"{name} not printed in {text!r}")


def test_committed_deck_is_the_generated_one(tmp_path):
    domino.write_deck(tmp_path / "domino.sp")
    assert (tmp_path / "domino.sp").read_text() == domino.DECK.read_text()


def test_every_stage_waits_to_evaluate():
    found = domino.case_list()
    assert [case.cell for case in found] == list(domino.STAGES)
    assert all(case.state == "z0_a0_b0_en1" and case.pin == "A" and case.rising for case in found)


def test_written_folder(tmp_path, capsys):
    results = write_folder(tmp_path, "domino", thresholds({"dor2": 0.9, "footed_keeper": 0.6}), extra=leak_lines())
    assert domino.main([str(tmp_path)]) == 0
    text = capsys.readouterr().out
    dor2 = results["dor2__z0_a0_b0_en1__a"].low
    footed = results["footed_keeper__z0_a0_b0_en1__a"].low
    assert printed(text, "dor2_glitch_v") == pytest.approx(dor2, abs=1e-4)
    assert printed(text, "dor2_glitch_ratio") == pytest.approx(dor2 / footed, rel=1e-3)
    assert printed(text, "dor2_leak_ratio") == pytest.approx(80 / 25, rel=1e-3)
    assert printed(text, "footed_keeper_leak_na") == pytest.approx(25, rel=1e-3)
    assert printed(text, "footless_bare_eval_na") == pytest.approx(8.6, rel=1e-3)
    assert "footless_bare_leak_na" not in text and "dor2_eval_na" not in text
    assert "lower bound" not in text


def test_ratios_follow_the_reference_in_either_sense(tmp_path, capsys):
    """A stage that leaks less and survives more than the reference gives ratios below and above 1."""
    values = dict(LEAK, dor2=(10e-9, 0.001, None))
    write_folder(tmp_path, "domino", thresholds({"dor2": 0.9, "footed_keeper": 0.45}), extra=leak_lines(values))
    assert domino.main([str(tmp_path)]) == 0
    text = capsys.readouterr().out
    assert printed(text, "dor2_leak_ratio") < 1 < printed(text, "dor2_glitch_ratio")


def test_full_supply_is_a_lower_bound(tmp_path, capsys):
    write_folder(tmp_path, "domino", thresholds({"dor2": FULL + 1}), extra=leak_lines())
    assert domino.main([str(tmp_path)]) == 0
    text = capsys.readouterr().out
    assert printed(text, "dor2_glitch_v") == pytest.approx(FULL)
    assert "dor2 survived a glitch of the full supply" in text


def test_reference_that_fails_everywhere_fails(tmp_path, capsys):
    write_folder(tmp_path, "domino", thresholds({"footed_keeper": STEP / 2}), extra=leak_lines())
    assert domino.main([str(tmp_path)]) == 1
    assert "no value" in capsys.readouterr().err


@pytest.mark.parametrize("values, message", [
    ({short: value for short, value in LEAK.items() if short != "footed_keeper"}, "reading of footed_keeper"),
    (dict(LEAK, footless_keeper=(24e-9, 0.001, None)), "no eval reading of footless_keeper"),
    (dict(LEAK, dor2=(80e-9, 0.121, None)), "Z reached"),
    (dict(LEAK, footed_keeper=(-1e-12, 0.001, 8.5e-9)), "draws"),
])
def test_bad_leakage_readings_fail(values, message, tmp_path, capsys):
    write_folder(tmp_path, "domino", thresholds(), extra=leak_lines(values))
    assert domino.main([str(tmp_path)]) == 1
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("line, message", [("leak dor2 supply 8e-0x", "not a number"),
                                           ("leak dor2 current 8e-08", "not understood"),
                                           ("leak dor3 supply 8e-08", "not understood")])
def test_garbled_leak_lines_fail(line, message, tmp_path, capsys):
    write_folder(tmp_path, "domino", thresholds(), extra=leak_lines() + [line])
    assert domino.main([str(tmp_path)]) == 1
    assert message in capsys.readouterr().err


def test_missing_glitch_run_fails(tmp_path, capsys):
    write_folder(tmp_path, "domino", thresholds(), extra=leak_lines(), edit=lambda folder: (folder / "domino_run_3.txt").unlink())
    assert domino.main([str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_no_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert domino.main([]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


# The leakage against a hand sum: the off devices that each measure passes in the wait state, each
# alone at VDS = VDD. The stages with a keeper draw through M7 and their two PDN devices, whose
# current the keeper replaces; ub_dor2_1 adds the mirror path, MKN, MZBN and MKZ.

DEVICES = """
vd_n064 d_n064 0 {vdd}
vd_n030 d_n030 0 {vdd}
vd_p106 d_p106 0 0
vd_p064 d_p064 0 0
vsupply supply 0 {vdd}
xn064 d_n064 0 0 0 sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
xn030 d_n030 0 0 0 sg13_lv_nmos m=1 w=0.3u l=1u ng=1
xp106 d_p106 supply supply supply sg13_lv_pmos m=1 w=1.06u l=0.13u ng=1
xp064 d_p064 supply supply supply sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
.control
op
echo "device n064 $&i(vd_n064)"
echo "device n030 $&i(vd_n030)"
echo "device p106 $&i(vd_p106)"
echo "device p064 $&i(vd_p064)"
.endc
.end
"""

HAND = {"footed_keeper": {"n064": 2, "p106": 1}, "dor2": {"n064": 4, "n030": 2, "p106": 1, "p064": 1}}
HAND_AGREEMENT = 0.1
CORNER = "ff_1p32V_125C"


@pytest.fixture(scope="module")
def plain(tmp_path_factory):
    pdk = kit_root()
    if not DOR2_EXTRACTED.is_file():
        pytest.fail(f"{DOR2_EXTRACTED.relative_to(ROOT)} is missing: run make first")
    folder = tmp_path_factory.mktemp("domino")
    bench, devices = folder / "bench", folder / "devices"
    for run in (bench, devices):
        run.mkdir()
        start_up(run, pdk)
    ngspice(bench, "\n".join(header(pdk, CORNER, "domino bench", [DOR2_EXTRACTED])) + "\n" + domino.DECK.read_text())
    log = ngspice(devices, "\n".join(header(pdk, CORNER, "off devices", [])) + DEVICES)
    currents = {}
    for line in log.splitlines():
        fields = line.split()
        if fields[:1] == ["device"]:
            currents[fields[1]] = abs(float(fields[2]))
    assert set(currents) == {"n064", "n030", "p106", "p064"}, log[-2000:]
    return domino.report(bench), currents


@pytest.mark.parametrize("short", sorted(HAND))
def test_leakage_against_a_hand_sum(plain, short):
    text, currents = plain
    hand = sum(count * currents[device] for device, count in HAND[short].items()) * 1e9
    assert printed(text, f"{short}_leak_na") == pytest.approx(hand, rel=HAND_AGREEMENT)

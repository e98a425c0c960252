#------------------------------------------------------------------------------
# test_fingers.py  joining of extracted fingers and resistor segments
#------------------------------------------------------------------------------
from pathlib import Path

import pytest

from tsens import fingers

CASE = Path(__file__).parent / "cases" / "extracted_fingers.spice"


@pytest.fixture()
def joined(tmp_path):
    output = tmp_path / "joined.spice"
    fingers.main(["fingers", str(CASE), str(output)])
    return [line.split() for line in output.read_text().splitlines() if line and not line.startswith("*")]


def devices(lines, model):
    return [words for words in lines if len(words) > 5 and model in words[4:6]]


def test_group_of_fingers_is_one_device(joined):
    long = [w for w in devices(joined, "sg13_lv_pmos") if "l=30u" in w]
    assert len(long) == 1
    params = dict(word.split("=") for word in long[0][6:])
    assert params["ng"] == "4"
    assert float(params["w"].rstrip("u")) == pytest.approx(1.6)
    # the finger turned round keeps its junctions on the right side
    drain, source = long[0][1], long[0][3]
    assert {drain, source} == {"OUT", "VDD"}
    if drain == "OUT":
        assert float(params["ad"]) == pytest.approx(0.076e-12 * 4)
        assert float(params["as"]) == pytest.approx(0.076e-12 * 2 + 0.136e-12 * 2)
    else:
        assert float(params["as"]) == pytest.approx(0.076e-12 * 4)
        assert float(params["ad"]) == pytest.approx(0.076e-12 * 2 + 0.136e-12 * 2)


def test_other_length_stays_apart_and_dummy_goes(joined):
    mos = devices(joined, "sg13_lv_pmos")
    assert len(mos) == 2
    assert not [w for w in mos if w[1] == w[2] == w[3] == w[4]]


def test_rsil_chain_keeps_its_resistance(joined):
    (chain,) = devices(joined, "rsil")
    assert chain[1:4] == ["VA", "VSS", "VSS"]
    length = float(dict(word.split("=") for word in chain[5:])["l"].rstrip("u"))
    assert length == pytest.approx(300 + 2 * 1.3114, abs=0.01)


def test_joint_and_body_nets_are_gone(joined):
    text = " ".join(" ".join(words) for words in joined)
    assert "net_" not in text and "body_" not in text and "Rfloat" not in text
    caps = {tuple(sorted(w[1:3])): fingers.number(w[3]) for w in joined if w[0].startswith("C")}
    assert caps[("OUT", "VX")] == pytest.approx(1e-15)
    # net_1 to VSS: half to VA, half lost on VSS; net_2 to OUT: half to each end
    assert caps[("VA", "VSS")] == pytest.approx(2e-15)
    assert caps[("OUT", "VA")] == pytest.approx(1e-15)
    assert caps[("OUT", "VSS")] == pytest.approx(1e-15)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        fingers.main(["fingers", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])

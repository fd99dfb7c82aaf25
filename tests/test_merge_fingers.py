import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import merge_fingers  # noqa: E402

FINGER = "sg13_lv_pmos ad=0.68p pd=4.68u as=0.5p ps=3u w=2u l=40u pre_layout=0"


def devices(text):
    return [line.split() for line in text if merge_fingers.mos(line.split())]


def test_parallel_fingers_become_one_device():
    lines = [".subckt m A B VDD", f"X1 A B VDD VDD {FINGER}", f"X2 A B VDD VDD {FINGER}", "Cw0 A B 1e-16", ".ends m"]
    text = merge_fingers.merge(lines)
    (device,) = devices(text)
    parameters = dict(word.split("=") for word in device[6:])
    assert device[:6] == ["X1", "A", "B", "VDD", "VDD", "sg13_lv_pmos"]
    assert float(parameters["w"]) == pytest.approx(4e-6) and parameters["ng"] == "2"
    assert float(parameters["ad"]) == pytest.approx(1.36e-12) and float(parameters["as"]) == pytest.approx(1e-12)
    assert "Cw0 A B 1e-16" in text and text[0] == ".subckt m A B VDD" and text[-1] == ".ends m"


def test_a_finger_drawn_the_other_way_round_adds_its_areas_to_the_right_side():
    flipped = "sg13_lv_pmos ad=0.5p pd=3u as=0.68p ps=4.68u w=2u l=40u"
    text = merge_fingers.merge([f"X1 A B VDD VDD {FINGER}", f"X2 VDD B A VDD {flipped}"])
    parameters = dict(word.split("=") for word in devices(text)[0][6:])
    assert float(parameters["ad"]) == pytest.approx(1.36e-12) and float(parameters["pd"]) == pytest.approx(9.36e-6)


@pytest.mark.parametrize("other", ["X2 A C VDD VDD", "X2 A B VDD VSS", "X2 A B N1 VDD"])
def test_devices_on_other_nets_stay_apart(other):
    assert len(devices(merge_fingers.merge([f"X1 A B VDD VDD {FINGER}", f"{other} {FINGER}"]))) == 2


def test_other_lengths_stay_apart():
    longer = FINGER.replace("l=40u", "l=20u")
    assert len(devices(merge_fingers.merge([f"X1 A B VDD VDD {FINGER}", f"X2 A B VDD VDD {longer}"]))) == 2


def test_tied_off_dummy_is_dropped_and_resistors_kept():
    text = merge_fingers.merge([f"X1 VDD VDD VDD VDD {FINGER}", "X2 P N VSS rhigh l=61.75u w=0.5u b=0"])
    assert devices(text) == [] and text == ["X2 P N VSS rhigh l=61.75u w=0.5u b=0"]


def test_unreadable_value_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge([f"X1 A B VDD VDD {FINGER}", f"X2 A B VDD VDD {FINGER.replace('w=2u', 'w=2q')}"])


def test_merged_devices_take_the_schematic_names():
    schematic = ["xm2 A B VDD VDD sg13_lv_pmos w=4u l=40u ng=2", "xmc C B VDD VDD sg13_lv_pmos w=1u l=1u",
                 "xmd C B VDD VDD sg13_lv_pmos w=1u l=1u"]
    names = merge_fingers.schematic_names(schematic)
    text = merge_fingers.merge([f"X1 A B VDD VDD {FINGER}", f"X2 VDD B A VDD {FINGER}",
                                "X5 C B VDD VDD sg13_lv_pmos w=2u l=1u"], names)
    # the two parallel devices on C are ambiguous, so Magic's name stays
    assert [device[0] for device in devices(text)] == ["xm2", "X5"]


def test_command(tmp_path, capsys):
    source = tmp_path / "x.spice"
    source.write_text(f".subckt m A B VDD\nX1 A B VDD VDD {FINGER}\nX2 A B VDD VDD\n+ {FINGER}\n.ends m\n")
    schematic = tmp_path / "m.sp"
    schematic.write_text(".subckt m A B VDD\nxm1 A B VDD VDD sg13_lv_pmos w=4u l=40u\n.ends m\n")
    assert merge_fingers.main([str(source), str(schematic), str(tmp_path / "y.spice")]) == 0
    assert "2 MOS extracted, 1 after merging, 1 named as in the schematic" in capsys.readouterr().out
    assert "xm1 A B VDD VDD" in (tmp_path / "y.spice").read_text()
    assert merge_fingers.main([str(tmp_path / "missing.spice"), str(schematic), str(tmp_path / "z.spice")]) == 1
    assert merge_fingers.main([str(source), str(tmp_path / "z.spice")]) == 2

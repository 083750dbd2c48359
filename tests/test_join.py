"""flow/join_fingers.py on small extractions with known answers."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("join_fingers", ROOT / "flow" / "join_fingers.py")
join_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(join_fingers)


def joined(tmp_path, extraction="join_fingers.spice", schematic="join_pair.spice"):
    output = tmp_path / "join_pair.spice"
    join_fingers.main(["join_fingers.py", str(CASES / schematic), str(CASES / extraction), str(output)])
    lines = output.read_text().splitlines()
    devices = {}
    for line in lines:
        words = line.split()
        if words[0].startswith("XM"):
            values = {name: float(value) for name, value in (word.split("=") for word in words[6:])}
            devices[tuple(words[1:5])] = values
    return lines, devices


# a joined device is one finger with m and mult at the finger count, each copy carrying its
# share of the junctions

def test_fingers_in_both_orientations_join_with_areas_on_their_nets(tmp_path):
    _, devices = joined(tmp_path)
    pair = devices[("outp", "inp", "tail", "vss")]
    assert pair["w"] == pytest.approx(2.0)
    assert pair["l"] == pytest.approx(0.5)
    assert pair["m"] == 2
    assert pair["mult"] == 2
    assert pair["ad"] == pytest.approx(1.5 / 2)
    assert pair["pd"] == pytest.approx(9.0 / 2)
    assert pair["as"] == pytest.approx(0.375 / 2)
    assert pair["ps"] == pytest.approx(2.25 / 2)


def test_three_fingers_with_a_scaled_value_join(tmp_path):
    _, devices = joined(tmp_path)
    sink = devices[("tail", "bias", "vss", "vss")]
    assert sink["m"] == 3
    assert sink["mult"] == 3
    assert sink["w"] == pytest.approx(1.0)
    assert sink["as"] == pytest.approx(1.8 / 3)
    assert sink["ad"] == pytest.approx(0.9 / 3)
    assert sink["ps"] == pytest.approx(7.8 / 3)


def test_shared_gate_with_other_drain_stays_apart(tmp_path):
    _, devices = joined(tmp_path)
    assert len(devices) == 3
    other = devices[("outn", "inp", "tail", "vss")]
    assert other["m"] == 1
    assert other["w"] == pytest.approx(2.0)


def test_a_finger_that_is_already_multiplied_fails(tmp_path):
    extraction = tmp_path / "extraction.spice"
    extraction.write_text("X0 outp inp tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=3 as=0.25 ps=1.5 w=2 l=0.5 nf=2\n")
    with pytest.raises(SystemExit, match="more than one finger"):
        joined(tmp_path, extraction=extraction)


def test_ports_capacitors_and_other_devices_kept(tmp_path):
    lines, _ = joined(tmp_path)
    assert ".subckt join_pair vdd vss inp outp outn bias" in lines
    assert lines[-1] == ".ends join_pair"
    assert "X6 outp outn sky130_fd_pr__cap_mim_m3_1 l=5 w=5" in lines
    assert "Cw0 outp vss 2.5f" in lines
    assert "Cw1 tail vdd 0.125p" in lines


def test_output_does_not_depend_on_the_order_of_magic_lines(tmp_path):
    lines, _ = joined(tmp_path)
    extraction = (CASES / "join_fingers.spice").read_text().splitlines()
    reversed_case = tmp_path / "reversed.spice"
    reversed_case.write_text("\n".join(reversed(extraction)) + "\n")
    reversed_lines, _ = joined(tmp_path, extraction=reversed_case)
    assert reversed_lines == lines


def test_garbled_size_fails(tmp_path):
    with pytest.raises(SystemExit, match="not a number"):
        joined(tmp_path, extraction="join_garbled.spice")
    assert not (tmp_path / "join_pair.spice").exists()


def test_port_missing_from_the_extraction_fails(tmp_path):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt join_pair vdd vss inp inn outp outn bias\n.ends\n")
    output = tmp_path / "join_pair.spice"
    with pytest.raises(SystemExit, match="inn"):
        join_fingers.main(["join_fingers.py", str(schematic), str(CASES / "join_fingers.spice"), str(output)])


def test_missing_device_size_fails(tmp_path):
    extraction = tmp_path / "extraction.spice"
    extraction.write_text("X0 outp inp tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=3 as=0.25 w=2 l=0.5\n")
    with pytest.raises(SystemExit, match="without ps"):
        joined(tmp_path, extraction=extraction)


def test_empty_extraction_fails(tmp_path):
    extraction = tmp_path / "extraction.spice"
    extraction.write_text("* NGSPICE file created from join_pair.ext\n")
    with pytest.raises(SystemExit, match="no devices"):
        joined(tmp_path, extraction=extraction)


def test_unknown_element_fails(tmp_path):
    extraction = tmp_path / "extraction.spice"
    extraction.write_text("R0 outp outn 100\n")
    with pytest.raises(SystemExit, match="not a capacitor or a device"):
        joined(tmp_path, extraction=extraction)


def joined_array(tmp_path, ports):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(f".subckt join_array {ports}\n.ends\n")
    output = tmp_path / "join_array.spice"
    join_fingers.main(["join_fingers.py", str(schematic), str(CASES / "join_array.spice"), str(output)])
    return output.read_text().splitlines()


def test_untied_substrate_goes_to_vss(tmp_path):
    lines = joined_array(tmp_path, "tp b1p vss")
    assert not any("VSUBS" in line for line in lines)
    # the substrate's capacitance to vss itself is gone
    assert [line for line in lines if line.startswith("C")] == ["Cw0 b1p tp 1.2f", "Cw1 b1p vss 20.38f"]
    assert "X1 vss vss sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66" in lines


def test_untied_substrate_without_a_vss_port_fails(tmp_path):
    with pytest.raises(SystemExit, match="no vss port"):
        joined_array(tmp_path, "tp b1p gnd")

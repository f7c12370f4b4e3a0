import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import merge_fingers  # noqa: E402

CASES = ROOT / "tests" / "cases"
SCHEMATIC = CASES / "merge_schematic.spice"


def merged(tmp_path, case="merge_magic.spice"):
    output = tmp_path / "core.spice"
    count = merge_fingers.write(CASES / case, SCHEMATIC, output)
    lines = [line for line in output.read_text().splitlines() if not line.startswith("*")]
    return count, lines


def device(lines, terminals):
    found = [line.split() for line in lines if line.split()[1:5] == terminals.split()]
    assert len(found) == 1, (terminals, lines)
    words = found[0]
    return {key: merge_fingers.value(text) for key, text in (w.split("=") for w in words[6:])}


def test_ports_in_schematic_order(tmp_path):
    _, lines = merged(tmp_path)
    assert lines[0] == ".subckt core ga gb outp outn rst pb nb pd vdd vss"
    assert lines[-1] == ".ends"


def test_fingers_in_either_orientation_merge_with_their_areas(tmp_path):
    count, lines = merged(tmp_path)
    assert count == 4
    m1 = device(lines, "xa ga ta ta")
    assert m1["w"] == pytest.approx(16e-6)
    assert m1["ng"] == 2
    assert m1["ad"] == pytest.approx(9e-12)
    assert m1["as"] == pytest.approx(6e-12)
    assert m1["pd"] == pytest.approx(14e-6)
    assert m1["ps"] == pytest.approx(12e-6)
    sink = device(lines, "xa nb vss vss")
    assert sink["ng"] == 2
    assert sink["ad"] == pytest.approx(0.625e-12)
    assert sink["as"] == pytest.approx(1.0e-12)
    assert sink["pd"] == pytest.approx(2.5e-6)
    assert sink["ps"] == pytest.approx(4e-6)


def test_other_gate_stays_apart_and_shorted_dummy_is_dropped(tmp_path):
    _, lines = merged(tmp_path)
    assert device(lines, "xa pd vss vss")["ng"] == 1
    assert device(lines, "xb gb tb tb")["ng"] == 1
    assert not [line for line in lines if line.split()[1:5] == ["vdd"] * 4]


def test_follower_nets_renamed_everywhere(tmp_path):
    _, lines = merged(tmp_path)
    assert "X7 ta tb vss rppd l=38.5u w=2u" in lines
    assert "C0 ga xa 1.5f" in lines
    assert "C1 vss xb 2.25f" in lines
    assert not [line for line in lines if "a_1#" in line or "a_2#" in line]


@pytest.mark.parametrize("case", [
    "merge_magic_garbled.spice",
    "merge_magic_no_area.spice",
    "merge_magic_zero_area.spice",
    "merge_magic_two_m1.spice",
    "merge_magic_port_missing.spice",
    "no_such_file.spice",
])
def test_bad_input_fails(tmp_path, case):
    with pytest.raises((merge_fingers.NetlistError, OSError)):
        merge_fingers.write(CASES / case, SCHEMATIC, tmp_path / "core.spice")


def test_command_exits_non_zero_on_bad_input(tmp_path):
    code = merge_fingers.main(["merge_fingers.py", str(CASES / "merge_magic_garbled.spice"), str(SCHEMATIC),
                               str(tmp_path / "core.spice")])
    assert code == 1


def test_capacitor_order_and_net_order_do_not_change_the_netlist(tmp_path):
    first = tmp_path / "first.spice"
    second = tmp_path / "second.spice"
    merge_fingers.write(CASES / "merge_magic.spice", SCHEMATIC, first)
    merge_fingers.write(CASES / "merge_magic_reordered.spice", SCHEMATIC, second)
    assert first.read_text() == second.read_text()


def test_capacitor_with_three_nets_fails(tmp_path):
    case = tmp_path / "magic.spice"
    case.write_text((CASES / "merge_magic.spice").read_text().replace("C0 ga a_1# 1.5f", "C0 ga a_1# vss 1.5f"))
    with pytest.raises(merge_fingers.NetlistError, match="capacitor"):
        merge_fingers.write(case, SCHEMATIC, tmp_path / "core.spice")


def assembled(tmp_path, cell, case, schematic):
    output = tmp_path / f"{cell}.spice"
    merge_fingers.write(CASES / case, CASES / schematic, output, cell)
    return [line for line in output.read_text().splitlines() if not line.startswith("*")]


def test_front_end_names_x_t_and_each_gates_plates(tmp_path):
    lines = assembled(tmp_path, "frontend", "merge_frontend_magic.spice", "merge_frontend_schematic.spice")
    words = {word for line in lines for word in line.split()}
    assert {"xcore_xa", "xcore_ta", "xcore_xb", "xcore_tb"} <= words
    assert {"xata_plate1", "xata_plate2", "xatb_plate1", "xatb_plate2"} <= words
    assert "C0 ga xata_plate1 1.1f" in lines
    assert any(line.split()[1:3] == ["xata_plate2", "vss"] for line in lines)
    assert not [word for word in words if word.startswith("a_") and word.endswith("#")]


def test_front_end_without_a_shunt_switch_fails(tmp_path):
    text = (CASES / "merge_frontend_magic.spice").read_text().replace("shunt a_8#", "rst a_8#").replace(
        "gb shunt a_6#", "gb rst a_6#")
    case = tmp_path / "no_switch.spice"
    case.write_text(text)
    with pytest.raises(merge_fingers.NetlistError, match="no shunt switch on gb"):
        merge_fingers.write(case, CASES / "merge_frontend_schematic.spice", tmp_path / "out.spice", "frontend")


def test_sequencer_couplings_go_to_ground_on_both_nets(tmp_path):
    lines = assembled(tmp_path, "sequencer", "merge_sequencer_magic.spice", "merge_sequencer_schematic.spice")
    assert lines[0] == ".subckt sequencer clk en ready vdd vss"
    capacitors = {tuple(line.split()[1:3]): merge_fingers.value(line.split()[3])
                  for line in lines if line.startswith("C")}
    # a_1# carries 0.5f to clk and 0.25f to ready; its coupling to vdd stays where it is
    grounded = {nets: c for nets, c in capacitors.items() if "vss" in nets}
    assert len(grounded) == 3
    assert [c for nets, c in grounded.items() if "clk" in nets] == [pytest.approx(0.5e-15)]
    assert [c for nets, c in grounded.items() if "ready" in nets] == [pytest.approx(0.25e-15)]
    assert [c for nets, c in grounded.items() if "a_1#" in nets] == [pytest.approx(0.75e-15)]
    assert capacitors[("a_1#", "vdd")] == pytest.approx(0.75e-15)
    # the floating fill piece a_9# touches no device and is left out
    assert not [nets for nets in capacitors if "a_9#" in nets]


def test_lumped_total_does_not_hang_on_the_coupling_order(tmp_path):
    # a_1# sums 0.5f, 0.25f and these four; added one at a time in these two orders, the
    # totals print as 2.81539e-15 and 2.81538e-15
    base = (CASES / "merge_sequencer_magic.spice").read_text()
    couplings = [("clk", "0.626243f"), ("en", "0.163172f"), ("ready", "1.203528f"), ("clk", "0.072442f")]
    outputs = []
    for order in ((0, 1, 2, 3), (0, 3, 2, 1)):
        extra = "".join(f"C{5 + i} a_1# {couplings[k][0]} {couplings[k][1]}\n" for i, k in enumerate(order))
        case = tmp_path / f"magic{len(outputs)}.spice"
        case.write_text(base.replace(".ends\n", extra + ".ends\n"))
        output = tmp_path / f"sequencer{len(outputs)}.spice"
        merge_fingers.write(case, CASES / "merge_sequencer_schematic.spice", output, "sequencer")
        outputs.append(output.read_text())
    assert outputs[0] == outputs[1]
    grounded = [line for line in outputs[0].splitlines() if line.startswith("C") and "a_1#" in line and "vss" in line]
    assert len(grounded) == 1
    assert merge_fingers.value(grounded[0].split()[3]) == pytest.approx(2.815385e-15, rel=1e-6)

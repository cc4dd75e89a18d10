import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import gate_netlist  # noqa: E402
import supply_current  # noqa: E402
from analysis import ngspice  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.35


@pytest.fixture(scope="module")
def kit():
    spice, masters = supply_current.kit_files()
    return gate_netlist.read_subcircuits(spice.read_text()), gate_netlist.read_masters(masters.read_text())


def counter(kit, text=None):
    _, masters = kit
    return gate_netlist.read_cdl(text if text is not None else (CASES / "supply_logic.cdl").read_text(), masters)


def converted(kit, text=None, physical=True):
    library, _ = kit
    placed = gate_netlist.physical_cells((CASES / "supply_logic.def").read_text()) if physical else None
    module = counter(kit, text)
    return module, gate_netlist.convert(module, library, placed)


def instance_lines(conversion):
    return {line.split()[0]: line.split()[1:] for line in conversion.lines[1:-1]}


# conversion of a known netlist

def test_signal_ports_come_first_and_supplies_last(kit):
    _, conversion = converted(kit)
    assert conversion.lines[0] == ".subckt counter clk en q_0 q_1 rst_n vpwr vgnd"
    assert conversion.ports[-2:] == ["vpwr", "vgnd"]
    assert conversion.lines[-1] == ".ends counter"


def test_pins_follow_the_kit_subckt_order(kit):
    _, conversion = converted(kit)
    lines = instance_lines(conversion)
    assert lines["xcount_0__DFF_PN0_"] == ["gclk", "next0", "rst_n", "vgnd", "vgnd", "vpwr", "vpwr", "count_0",
                                           "sky130_fd_sc_hd__dfrtp_1"]
    assert lines["xclock_gate"] == ["clk", "en", "vgnd", "vgnd", "vpwr", "vpwr", "gclk", "sky130_fd_sc_hd__dlclkp_1"]
    assert lines["x_1_"] == ["count_0", "vgnd", "vgnd", "vpwr", "vpwr", "next0", "sky130_fd_sc_hd__inv_1"]
    assert lines["xoutput1"] == ["count_1", "vgnd", "vgnd", "vpwr", "vpwr", "q_1", "sky130_fd_sc_hd__buf_4"]


def test_pins_are_matched_by_name_when_the_orders_differ(kit):
    library, masters = kit
    reordered = dict(masters)
    reordered["sky130_fd_sc_hd__inv_1"] = ["Y", "A", "VGND", "VNB", "VPB", "VPWR"]
    text = (CASES / "supply_logic.cdl").read_text().replace("X_1_ count\\[0\\] VSS VSS VDD VDD next0",
                                                            "X_1_ next0 count\\[0\\] VSS VSS VDD VDD")
    module = gate_netlist.read_cdl(text, reordered)
    lines = instance_lines(gate_netlist.convert(module, library))
    assert lines["x_1_"] == ["count_0", "vgnd", "vgnd", "vpwr", "vpwr", "next0", "sky130_fd_sc_hd__inv_1"]


def test_continued_cards_and_escaped_names_are_read(kit):
    module = counter(kit)
    flop = next(instance for instance in module.instances if instance.cell == "sky130_fd_sc_hd__dfrtp_1")
    assert flop.name == "count[0]$_DFF_PN0_"
    assert flop.pins["Q"] == "count[0]" and flop.pins["CLK"] == "gclk"


def test_placed_cells_without_devices_are_left_out_and_decaps_kept(kit):
    _, conversion = converted(kit)
    assert dict(conversion.left_out) == {"sky130_fd_sc_hd__fill_1": 2, "sky130_fd_sc_hd__tapvpwrvgnd_1": 2}
    assert dict(conversion.added) == {"sky130_fd_sc_hd__decap_3": 1}
    assert instance_lines(conversion)["xphysical_decap_0"] == ["vgnd", "vgnd", "vpwr", "vpwr", "sky130_fd_sc_hd__decap_3"]


def test_definitions_are_the_kit_text_of_the_cells_used(kit):
    library, _ = kit
    _, conversion = converted(kit)
    texts = gate_netlist.definitions(library, conversion.cells)
    names = [text.split()[1] for text in texts]
    assert "sky130_fd_sc_hd__dlclkp_1" in names and "sky130_fd_sc_hd__decap_3" in names
    assert "sky130_fd_sc_hd__tapvpwrvgnd_1" not in names
    assert all(text.startswith(".subckt") and text.rstrip().endswith(".ends") for text in texts)


def test_pins_on_continuation_lines_are_read():
    library = gate_netlist.read_subcircuits(".subckt wide a b\n+ c d\nm1 a b c d nfet\n.ends wide\n")
    assert library["wide"]["pins"] == ["a", "b", "c", "d"]
    assert library["wide"]["devices"] == 1


def test_missing_cell_fails(kit):
    text = (CASES / "supply_logic.cdl").read_text().replace("sky130_fd_sc_hd__inv_1", "nokit_inv_1")
    with pytest.raises(gate_netlist.GateNetlistError, match="nokit_inv_1"):
        converted(kit, text)


def test_wrong_net_count_fails(kit):
    text = (CASES / "supply_logic.cdl").read_text().replace("X_1_ count\\[0\\] VSS", "X_1_ VSS")
    with pytest.raises(gate_netlist.GateNetlistError, match="5 nets for the 6 pins"):
        converted(kit, text)


def test_power_pin_on_a_signal_net_fails(kit):
    text = (CASES / "supply_logic.cdl").read_text().replace("Xoutput0 count\\[0\\] VSS VSS VDD VDD",
                                                            "Xoutput0 count\\[0\\] VSS VSS VDD en")
    with pytest.raises(gate_netlist.GateNetlistError, match="VDD and en both reach the vpwr pins"):
        converted(kit, text)


@pytest.mark.parametrize("line", ["M1 a b c d nfet_01v8\n", "+ stray\n.ENDS counter\n", "R1 a b 1k\n",
                                  ".SUBCKT other a\n"])
def test_unparsed_card_fails(kit, line):
    text = (CASES / "supply_logic.cdl").read_text().replace(".ENDS counter\n", line + ".ENDS counter\n")
    with pytest.raises(gate_netlist.GateNetlistError):
        counter(kit, text)


def test_unclosed_subcircuit_fails(kit):
    text = (CASES / "supply_logic.cdl").read_text().replace(".ENDS counter", "")
    with pytest.raises(gate_netlist.GateNetlistError, match="no complete subcircuit"):
        counter(kit, text)


def test_placed_cell_count_must_match_the_def():
    text = (CASES / "supply_logic.def").read_text().replace("COMPONENTS 14", "COMPONENTS 15")
    with pytest.raises(gate_netlist.GateNetlistError, match="declared"):
        gate_netlist.physical_cells(text)


# storage state

def test_initial_conditions_set_slave_and_latch_nodes(kit):
    module, conversion = converted(kit)
    state = {"count[0]": 1, "count[1]": 0, "clock_gate": 0}
    values = gate_netlist.initial_conditions(module, conversion, state, "xlogic", VDD)
    assert values["xlogic.xcount_0__DFF_PN0_.a_1108_47#"] == VDD
    assert values["xlogic.xcount_0__DFF_PN0_.a_1283_21#"] == 0
    assert values["xlogic.xcount_1__DFF_PN0_.a_1108_47#"] == 0
    assert values["xlogic.xcount_1__DFF_PN0_.a_1283_21#"] == VDD
    assert values["xlogic.xclock_gate.a_642_307#"] == 0
    assert values["xlogic.xclock_gate.a_476_413#"] == VDD


def test_storage_nodes_exist_in_the_kit(kit):
    library, _ = kit
    for cell, nodes in gate_netlist.STORAGE.items():
        assert all(f" {node} " in library[cell]["text"] for node in nodes), cell


def test_flip_flop_without_known_storage_nodes_fails(kit):
    text = (CASES / "supply_logic.cdl").read_text().replace(
        "VDD VDD count\\[1\\]\n+ sky130_fd_sc_hd__dfrtp_1", "VDD VDD count\\[1\\]\n+ sky130_fd_sc_hd__dfrtn_1")
    with pytest.raises(gate_netlist.GateNetlistError, match="dfrtn_1"):
        converted(kit, text, physical=False)


def test_missing_register_state_fails(kit):
    module, conversion = converted(kit)
    with pytest.raises(gate_netlist.GateNetlistError, match="count\\[1\\]"):
        gate_netlist.initial_conditions(module, conversion, {"count[0]": 1, "clock_gate": 0}, "xlogic", VDD)


def test_inverted_flip_flop_output_fails(kit):
    text = (CASES / "supply_logic.cdl").read_text().replace("VDD VDD count\\[1\\]\n", "VDD VDD sum1\n")
    text = text.replace("gclk sum1 rst_n", "gclk count\\[1\\] rst_n")
    module, conversion = converted(kit, text)
    with pytest.raises(gate_netlist.GateNetlistError, match="count\\[1\\]"):
        gate_netlist.initial_conditions(module, conversion, {"count[0]": 1, "count[1]": 0, "clock_gate": 0},
                                        "xlogic", VDD)


def test_register_state_after_calibration():
    bits = ["trim[6]", "trim[5]", "trim[0]", "done", "cal_short", "bit_mask[0]", "bit_mask[6]", "timer[0]",
            "timer[1]", "reset_sync[1]", "clock_gate"]
    state = supply_current.register_state(bits)
    assert state == {"trim[6]": 1, "trim[5]": 0, "trim[0]": 0, "done": 1, "cal_short": 0, "bit_mask[0]": 1,
                     "bit_mask[6]": 0, "timer[0]": 1, "timer[1]": 0, "reset_sync[1]": 1, "clock_gate": 0}


def test_register_state_of_an_unknown_register_fails():
    with pytest.raises(supply_current.SupplyError, match="spare"):
        supply_current.register_state(["trim[6]", "spare[0]"])


def test_timer_steps_as_the_logic_lfsr():
    # 114 and 3081 are the RTL's timer_next applied 1000 and 63 times in Icarus
    assert [supply_current.timer_at(clocks) for clocks in range(5)] == [1, 3, 7, 14, 28]
    assert supply_current.timer_at(1000) == 114
    assert supply_current.timer_at(63) == 3081


def test_timer_has_the_full_period():
    states = {supply_current.timer_at(clocks) for clocks in range(8191)}
    assert len(states) == 8191 and 0 not in states
    assert supply_current.timer_at(8191) == 1


def test_register_state_while_the_search_counts():
    bits = ["trim[6]", "trim[0]", "done", "cal_short", "counting", "ones[2]", "ones[3]", "zeros[8]", "zeros[9]",
            "timer[1]", "timer[0]", "bit_mask[6]", "bit_mask[0]", "clock_gate", "decision_gate"]
    state = supply_current.register_state(bits, supply_current.SEARCH_COUNTING)
    assert state == {"trim[6]": 1, "trim[0]": 0, "done": 0, "cal_short": 1, "counting": 1, "ones[2]": 1,
                     "ones[3]": 0, "zeros[8]": 1, "zeros[9]": 0, "timer[1]": 1, "timer[0]": 0, "bit_mask[6]": 1,
                     "bit_mask[0]": 0, "clock_gate": 1, "decision_gate": 0}


def test_register_state_of_a_register_missing_from_the_search_fails():
    registers = dict(supply_current.SEARCH_COUNTING)
    del registers["ones"]
    with pytest.raises(supply_current.SupplyError, match="ones\\[3\\]"):
        supply_current.register_state(["trim[6]", "ones[3]"], registers)


def test_held_state_passes():
    found = supply_current.levels((CASES / "supply_state_hold.log").read_text())
    assert supply_current.state_failures(found, VDD) == []


def test_flipped_bit_fails():
    found = supply_current.levels((CASES / "supply_state_flip.log").read_text())
    assert supply_current.state_failures(found, VDD) == ["trim3 rose to 1.310 V"]


@pytest.mark.parametrize("name, low, high, message", [
    ("done", 0.6, 1.35, "done fell to 0.600 V"),
    ("gated_clk", 0.0, 1.2, "gated_clk rose to 1.200 V"),
    ("trim6", 0.05, 1.35, "trim6 fell to 0.050 V"),
    ("cal_short", 0.0, 0.7, "cal_short rose to 0.700 V"),
])
def test_each_watched_node_is_judged(name, low, high, message):
    found = supply_current.levels((CASES / "supply_state_hold.log").read_text())
    found[name] = (low, high)
    assert supply_current.state_failures(found, VDD) == [message]


def test_unmeasured_node_fails():
    found = supply_current.levels((CASES / "supply_state_hold.log").read_text())
    del found["trim0"]
    assert supply_current.state_failures(found, VDD) == ["trim0 was not measured"]


def search_levels():
    return supply_current.levels((CASES / "supply_search_running.log").read_text(), supply_current.SEARCH_WATCHED)


def test_running_search_passes():
    assert supply_current.state_failures(search_levels(), VDD, supply_current.SEARCH_WATCHED) == []


@pytest.mark.parametrize("low, high, message", [
    (0.0, 0.1, "gated_clk ran only from 0.000 to 0.100 V"),
    (1.3, 1.35, "gated_clk ran only from 1.300 to 1.350 V"),
    (0.2, 1.35, "gated_clk ran only from 0.200 to 1.350 V"),
    (0.0, 1.1, "gated_clk ran only from 0.000 to 1.100 V"),
])
def test_stopped_or_short_clock_fails(low, high, message):
    found = search_levels()
    found["gated_clk"] = (low, high)
    assert supply_current.state_failures(found, VDD, supply_current.SEARCH_WATCHED) == [message]


def test_calibrated_record_fails_the_search_state():
    found = supply_current.levels((CASES / "supply_state_hold.log").read_text(), supply_current.SEARCH_WATCHED)
    assert supply_current.state_failures(found, VDD, supply_current.SEARCH_WATCHED) == [
        "done rose to 1.350 V", "cal_short fell to 0.000 V", "gated_clk ran only from -0.002 to 0.002 V"]


def test_truncated_record_fails():
    with pytest.raises(ngspice.SimulationError):
        supply_current.levels((CASES / "supply_state_truncated.log").read_text())


# currents

def currents(modulator="supply_modulator.log", logic="supply_state_hold.log", search="supply_search_running.log"):
    return supply_current.currents(*((CASES / name).read_text() for name in (modulator, logic, search)))


def test_currents_add_both_supplies():
    figures = currents()
    assert figures["modulator_ua"] == pytest.approx(511.0)
    assert figures["logic_ua"] == pytest.approx(2.0)
    assert figures["idd_ua"] == pytest.approx(513.0)
    assert figures["iref_ua"] == pytest.approx(30.0)


def test_search_current_adds_to_the_modulator():
    figures = currents()
    assert figures["logic_search_ua"] == pytest.approx(125.8)
    assert figures["idd_search_ua"] == pytest.approx(636.8)


@pytest.mark.parametrize("order", [
    ("supply_state_hold.log", "supply_modulator.log", "supply_search_running.log"),
    ("supply_modulator.log", "supply_search_running.log", "supply_state_hold.log"),
    ("supply_search_running.log", "supply_state_hold.log", "supply_modulator.log"),
])
def test_currents_with_the_records_swapped_fail(order):
    with pytest.raises(ngspice.SimulationError):
        currents(*order)


def test_currents_missing_source_fails():
    with pytest.raises(ngspice.SimulationError, match="logic_avg"):
        currents(logic="supply_state_truncated.log")


def test_currents_missing_search_fails():
    with pytest.raises(ngspice.SimulationError, match="search_avg"):
        currents(search="supply_state_truncated.log")


def test_current_into_a_source_fails():
    text = (CASES / "supply_state_hold.log").read_text().replace("-2.00000e-06", "2.00000e-06")
    with pytest.raises(supply_current.SupplyError, match="logic_ua"):
        supply_current.currents((CASES / "supply_modulator.log").read_text(), text,
                                (CASES / "supply_search_running.log").read_text())


def test_search_current_into_the_source_fails():
    text = (CASES / "supply_search_running.log").read_text().replace("-1.25800e-04", "1.25800e-04")
    with pytest.raises(supply_current.SupplyError, match="logic_search_ua"):
        supply_current.currents((CASES / "supply_modulator.log").read_text(),
                                (CASES / "supply_state_hold.log").read_text(), text)


def test_bench_wires_every_logic_port(kit):
    _, conversion = converted(kit)
    with pytest.raises(supply_current.SupplyError, match="q_1"):
        supply_current.logic_instance(conversion)


def test_missing_kit_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(CASES / "nokit"))
    with pytest.raises(supply_current.SupplyError, match="nokit"):
        supply_current.kit_files()


def test_missing_flow_results_fail(tmp_path):
    with pytest.raises(supply_current.SupplyError, match="6_final"):
        supply_current.logic_netlist(results=tmp_path)


def test_no_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(supply_current.SupplyError, match="PDK_ROOT"):
        supply_current.kit_files()

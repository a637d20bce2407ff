"""The LNA core's netlist: ports, kit devices only, values against its sizes, and its views."""

import re
from dataclasses import replace
from pathlib import Path

import pytest

from quadbias import catalogue
from quadbias.__main__ import build
from quadbias.analysis.sizing import PRELIMINARY, LnaSizes
from quadbias.blocks import LnaCore
from quadbias.blocks.lna_core import design_include, mim_cap, mim_ff, rppd_ohm, rppd_string
from quadbias.ngspice import figure, kit, run
from quadbias.primitives import MimCap, ResistorString
from quadbias.views import cdl, spice

KIT_DEVICES = {"npn13G2", "rppd", "cap_cmim"}

# Largest error of a chosen resistor or capacitor against its size, on the typical figures
TOLERANCE = 0.01

# A second sizing with other values, a 12 pF MIM over the largest device area among them
OTHER = replace(PRELIMINARY, q1_units=6, q1_nx=2, q2_units=3, q2_nx=3, rl_ohm=400.0, riso_ohm=8000.0,
                cbe_pf=0.9, c_out_pf=3.0, c_cascode_pf=12.0, c_bias_pf=7.5, c_supply_pf=20.0, r_supply_ohm=25.0,
                c_snubber_pf=0.3, r_snubber_ohm=150.0,
                lg_nh=8.2, ls_wire_mm=0.7, ic_ma=2.5)

SIZINGS = [PRELIMINARY, OTHER]


def flat_devices(cell, nets: dict, path: str = "") -> list:
    """(path, model, terminal nets, parameters) of every kit device below the cell, with nets named at the top."""
    def top(net):
        return nets.get(net, f"{path}{net}")

    found = [(f"{path}{device.name}", device.model, tuple(top(net) for net in device.terminals), device.parameters)
             for device in cell.devices()]
    for instance in cell.instances():
        child = {port: top(instance.net_of(port)) for port in instance.cell.ports}
        found += flat_devices(instance.cell, child, f"{path}{instance.name}.")
    return found


def core_devices(core: LnaCore) -> list:
    return flat_devices(core, {port: port for port in core.ports})


def test_ports():
    assert LnaCore(PRELIMINARY).ports == ("rf_in", "emit", "rf_out", "vdd", "gnd", "vbias", "vcas")


@pytest.mark.parametrize("sizes", SIZINGS, ids=["preliminary", "other"])
def test_every_device_is_a_kit_device(sizes):
    models = {model for _, model, _, _ in core_devices(LnaCore(sizes))}
    assert models == KIT_DEVICES


@pytest.mark.parametrize("writer", [spice, cdl])
def test_netlist_holds_no_ideal_element_and_no_multiplier(writer):
    text = writer.text(LnaCore(OTHER), "test")
    elements = [line for line in text.splitlines() if line and line[0] not in "*." and not line.startswith("+")]
    if writer is spice:
        assert all(line.startswith("X") for line in elements), text
    else:
        # CDL writes the kit devices as their own elements.
        assert all(line[0] in "XQRC" for line in elements), text
        assert all(line.split()[-2] == "/" for line in elements if line[0] == "X"), text
    assert not re.search(r"\bm\s*=", text, re.IGNORECASE)


@pytest.mark.parametrize("sizes", SIZINGS, ids=["preliminary", "other"])
def test_every_unit_is_its_own_instance_on_its_nets(sizes):
    devices = core_devices(LnaCore(sizes))

    def matching(model, terminals):
        return [parameters for _, each, nets, parameters in devices if each == model and nets == terminals]

    def count(model, terminals):
        return len(matching(model, terminals))

    assert matching("npn13G2", ("cascode", "rf_in", "emit", "gnd")) == [(("Nx", str(sizes.q1_nx)),)] * sizes.q1_units
    assert matching("npn13G2", ("collector", "vcas", "cascode", "gnd")) == [(("Nx", str(sizes.q2_nx)),)] * sizes.q2_units

    # every dummy unit has all its terminals on gnd
    assert all(set(nets) == {"gnd"} for _, model, nets, _ in devices if model == "npn13G2" and nets[1] == "gnd")

    core = LnaCore(sizes)
    assert count("rppd", ("vdd", "collector", "gnd")) == core.load.segments
    assert count("cap_cmim", ("rf_in", "emit")) == core.base_emitter.units
    assert count("cap_cmim", ("collector", "rf_out")) == core.output_coupling.units
    assert count("cap_cmim", ("vcas", "gnd")) == core.cascode_decoupling.units
    assert count("cap_cmim", ("vbias", "gnd")) == core.bias_decoupling.units
    assert count("cap_cmim", ("vdd", "damping")) == core.supply_decoupling.units
    assert count("rppd", ("damping", "gnd", "gnd")) == core.supply_damping.segments
    assert count("rppd", ("collector", "snubber", "gnd")) == core.snubber_resistor.segments
    assert count("cap_cmim", ("snubber", "gnd")) == core.snubber_capacitor.units


@pytest.mark.parametrize("sizes", SIZINGS, ids=["preliminary", "other"])
def test_resistors_and_capacitors_lie_within_tolerance_of_the_sizes(sizes):
    core = LnaCore(sizes)
    assert rppd_ohm(core.load) == pytest.approx(sizes.rl_ohm, rel=TOLERANCE)
    assert rppd_ohm(core.isolation) == pytest.approx(sizes.riso_ohm, rel=TOLERANCE)
    assert mim_ff(core.base_emitter) == pytest.approx(1000 * sizes.cbe_pf, rel=TOLERANCE)
    assert mim_ff(core.output_coupling) == pytest.approx(1000 * sizes.c_out_pf, rel=TOLERANCE)
    assert mim_ff(core.cascode_decoupling) == pytest.approx(1000 * sizes.c_cascode_pf, rel=TOLERANCE)
    assert mim_ff(core.bias_decoupling) == pytest.approx(1000 * sizes.c_bias_pf, rel=TOLERANCE)
    assert mim_ff(core.supply_decoupling) == pytest.approx(1000 * sizes.c_supply_pf, rel=TOLERANCE)
    assert rppd_ohm(core.supply_damping) == pytest.approx(sizes.r_supply_ohm, rel=TOLERANCE)
    assert mim_ff(core.snubber_capacitor) == pytest.approx(1000 * sizes.c_snubber_pf, rel=TOLERANCE)
    assert rppd_ohm(core.snubber_resistor) == pytest.approx(sizes.r_snubber_ohm, rel=TOLERANCE)
    assert core.load.kind == core.isolation.kind == core.supply_damping.kind == "rppd"


@pytest.mark.parametrize("string, ohms", [
    (ResistorString("rppd", 1.0, 10.0, 1), 260 * 10 / 1.012 + 70),
    (ResistorString("rppd", 4.0, 10.0, 2, "parallel"), (260 * 10 / 4.012 + 17.5) / 2),
])
def test_hand_resistance_counts_squares_ends_and_segments(string, ohms):
    assert rppd_ohm(string) == pytest.approx(ohms, rel=1e-12)


@pytest.mark.parametrize("cap, femtofarads", [(MimCap(20.0, 20.0), 603.2), (MimCap(10.0, 10.0, 4, 2), 4 * 151.6)])
def test_hand_capacitance_counts_area_perimeter_and_units(cap, femtofarads):
    assert mim_ff(cap) == pytest.approx(femtofarads, rel=1e-12)


def test_choices_keep_the_grid_and_the_largest_mim_device():
    string = rppd_string(1234.5, 1.0, 3)
    assert round(string.length * 1000) % 5 == 0
    assert rppd_ohm(string) == pytest.approx(1234.5, rel=0.001)

    # 8.4 pF is about what one 75 um unit (MIM.g) holds, 8.5 pF needs two.
    assert mim_cap(8.4).units == 1
    assert mim_cap(8.5).units == 2
    assert mim_cap(8.5).width ** 2 <= 5625
    assert mim_cap(30.0).units == 4 and mim_cap(30.0).rows == 2


def test_sizes_that_no_primitive_takes_are_refused():
    with pytest.raises(ValueError, match="length"):
        LnaCore(replace(PRELIMINARY, rl_ohm=5.0))
    with pytest.raises(ValueError, match="sizes"):
        LnaCore("preliminary")


def test_name_follows_the_sizes():
    assert LnaCore(PRELIMINARY).name != LnaCore(replace(PRELIMINARY, riso_ohm=5100.0)).name
    assert LnaCore(PRELIMINARY).name == LnaCore(LnaSizes()).name


def test_kit_models_give_the_chosen_values(tmp_path):
    """RL and Riso by an operating point and the MIMs at 1 MHz, in ngspice at the typical corners."""
    sizes = OTHER
    core = LnaCore(sizes)
    (tmp_path / "core.spice").write_text(spice.text(core, "test"))

    deck = ["LNA core parts",
            f".lib {kit()}/libs.tech/ngspice/models/cornerRES.lib res_typ",
            f".lib {kit()}/libs.tech/ngspice/models/cornerCAP.lib cap_typ",
            ".include core.spice", ".temp 27"]
    resistors = {"rl": core.load, "riso": core.isolation, "rsupply": core.supply_damping,
                 "rsnubber": core.snubber_resistor}
    capacitors = {"cbe": core.base_emitter, "cout": core.output_coupling, "ccascode": core.cascode_decoupling,
                  "cbias": core.bias_decoupling, "csupply": core.supply_decoupling, "csnubber": core.snubber_capacitor}
    for name, string in resistors.items():
        deck += [f"V{name} {name} 0 dc 0.1 ac 0", f"X{name} {name} 0 0 0 {string.name}"]
    for name, cap in capacitors.items():
        deck += [f"V{name} {name} 0 dc 0 ac 1", f"X{name} {name} 0 {cap.name}"]
    control = [".control", "op"]
    control += [f"let {name}_ohm = -0.1 / i(V{name})" for name in resistors]
    control += [f"print {name}_ohm" for name in resistors]
    control += ["ac lin 1 1meg 1meg"]
    control += [f"let {name}_ff = -imag(i(V{name})) / (2 * 3.141592653589793 * 1e6) * 1e15" for name in capacitors]
    control += [f"print {name}_ff" for name in capacitors]
    log = run(tmp_path, "parts", "\n".join(deck + control + [".endc", ".end"]) + "\n")
    assert figure(log, "rl_ohm") == pytest.approx(sizes.rl_ohm, rel=TOLERANCE)
    assert figure(log, "riso_ohm") == pytest.approx(sizes.riso_ohm, rel=TOLERANCE)
    assert figure(log, "cbe_ff") == pytest.approx(1000 * sizes.cbe_pf, rel=TOLERANCE)
    assert figure(log, "cout_ff") == pytest.approx(1000 * sizes.c_out_pf, rel=TOLERANCE)
    assert figure(log, "ccascode_ff") == pytest.approx(1000 * sizes.c_cascode_pf, rel=TOLERANCE)
    assert figure(log, "cbias_ff") == pytest.approx(1000 * sizes.c_bias_pf, rel=TOLERANCE)
    assert figure(log, "rsupply_ohm") == pytest.approx(sizes.r_supply_ohm, rel=TOLERANCE)
    assert figure(log, "csupply_ff") == pytest.approx(1000 * sizes.c_supply_pf, rel=TOLERANCE)
    assert figure(log, "rsnubber_ohm") == pytest.approx(sizes.r_snubber_ohm, rel=TOLERANCE)
    assert figure(log, "csnubber_ff") == pytest.approx(1000 * sizes.c_snubber_pf, rel=TOLERANCE)


def test_build_writes_netlists_and_the_design_include_but_no_layout(tmp_path):
    names = build(tmp_path, views=True)
    [core] = [cell for cell in catalogue.schematics() if isinstance(cell, LnaCore)]
    assert core.name in names

    for folder, suffix in (("spice", "spice"), ("cdl", "cdl")):
        assert (tmp_path / "build" / folder / f"{core.name}.{suffix}").is_file()
        assert (tmp_path / "views" / folder / f"{core.name}.{suffix}").is_file()
    assert not (tmp_path / "build/gds" / f"{core.name}.gds").exists()
    assert not (tmp_path / "build/lef" / f"{core.name}.lef").exists()
    assert not (tmp_path / "views/lef" / f"{core.name}.lef").exists()

    built = (tmp_path / "build/benches/lna_design.inc").read_text()
    assert (tmp_path / "benches/lna_design.inc").read_text() == built
    assert "Generated by python -m quadbias build" in built.splitlines()[1]


def test_design_include_follows_the_sizes():
    text = design_include(OTHER, "test")
    parameters = dict(re.findall(r"^\.param (\w+) = (\S+)$", text, re.MULTILINE))
    sized = {name: parameters.pop(name) for name in ("design_collector_current", "slow_hot_collector_current",
                                                     "fast_cold_collector_current", "lg_inductance",
                                                     "strap_inductance", "strap_resistance")}

    # Ic edges of rppd's sheet corner and the 5 percent drift target
    assert sized == {"design_collector_current": "2.5m", "slow_hot_collector_current": "2.15909m",
                     "fast_cold_collector_current": "2.91667m", "lg_inductance": "8.2n",
                     "strap_inductance": "0.05n", "strap_resistance": "0.2"}
    assert 2.5 * 260 / 286 * 0.95 == pytest.approx(2.15909, rel=1e-5)
    assert 2.5 * 260 / 234 * 1.05 == pytest.approx(2.91667, rel=1e-5)

    # the package's wires, from their geometry
    assert set(parameters) == {"ls_inductance", "ls_wire_ratio", "ls_neighbour_coupling", "ls_far_coupling",
                               "ls_wire_quality", "signal_wire_quality", "supply_wire_quality",
                               "ground_wire_quality"}
    assert float(parameters["ls_inductance"].removesuffix("n")) == pytest.approx(OTHER.ls_nh, rel=1e-5)
    assert "three down bonds of 0.7 mm" in text

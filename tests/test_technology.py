"""The technology table against the rule values that the kit's DRC deck reads."""

import json
import os
from pathlib import Path

from quadbias.tech import sg13g2

# The deck's table names the Metal2 to Metal4 rules Mn_*, the Via2 and Via3 rules Vn_* and the MIM rules Mim_*, and
# has no entry for M2.c1, M3.c1 or M4.c1.
DECK_NAMES = {"M2.a": "Mn_a", "M2.b": "Mn_b", "M2.c": "Mn_c", "M2.d": "Mn_d", "M2.e": "Mn_e",
              "M3.a": "Mn_a", "M3.b": "Mn_b", "M3.c": "Mn_c", "M3.d": "Mn_d", "M3.e": "Mn_e",
              "V2.a": "Vn_a", "V2.b": "Vn_b", "V2.c": "Vn_c", "V2.c1": "Vn_c1",
              "V3.a": "Vn_a", "V3.b": "Vn_b", "V3.c": "Vn_c", "V3.c1": "Vn_c1",
              "M4.a": "Mn_a", "M4.b": "Mn_b", "M4.c": "Mn_c", "M4.d": "Mn_d",
              "MIM.a": "Mim_a", "MIM.b": "Mim_b", "MIM.c": "Mim_c", "MIM.d": "Mim_d", "MIM.f": "Mim_f",
              "MIM.g": "Mim_g", "MIM.gR": "Mim_gR"}
NOT_IN_DECK_TABLE = {"M2.c1", "M3.c1", "M4.c1"}


def test_every_rule_equals_the_kit_deck_value():
    table = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
    values = json.loads(table.read_text())["drc_rules"]
    assert values["grid"] == sg13g2.GRID_UM
    for name, rule in sg13g2.RULES.items():
        if name in NOT_IN_DECK_TABLE:
            continue
        assert rule.value == values[DECK_NAMES.get(name, name.replace(".", "_"))], name


def test_every_length_lies_on_the_grid():
    for rule in (rule for rule in sg13g2.RULES.values() if rule.unit == "um"):
        assert abs(rule.value / sg13g2.GRID_UM - round(rule.value / sg13g2.GRID_UM)) < 1e-9, rule.name

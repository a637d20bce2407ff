"""IHP SG13G2 layers and design rules used by the quadbias generators.

Each rule carries its name from the kit's layout rules document (SG13G2
Layout Rules, the rule tables of chapters 5, 6 and 7). Lengths are in um and
lie on the 5 nm manufacturing grid, areas are in um2.
"""

from dataclasses import dataclass

NAME = "ihp-sg13g2"
GRID_UM = 0.005
DBU_UM = 0.001


@dataclass(frozen=True)
class Layer:
    name: str
    layer: int
    datatype: int


@dataclass(frozen=True)
class Rule:
    name: str
    value: float
    text: str
    unit: str = "um"


# layers
ACTIV = Layer("Activ", 1, 0)
GATPOLY = Layer("GatPoly", 5, 0)
CONT = Layer("Cont", 6, 0)
METAL1 = Layer("Metal1", 8, 0)
METAL1_PIN = Layer("Metal1.pin", 8, 2)
METAL1_TEXT = Layer("Metal1.text", 8, 25)
METAL2 = Layer("Metal2", 10, 0)
METAL2_PIN = Layer("Metal2.pin", 10, 2)
METAL2_TEXT = Layer("Metal2.text", 10, 25)
VIA1 = Layer("Via1", 19, 0)
VIA2 = Layer("Via2", 29, 0)
METAL3 = Layer("Metal3", 30, 0)
METAL3_PIN = Layer("Metal3.pin", 30, 2)
METAL3_TEXT = Layer("Metal3.text", 30, 25)
VIA3 = Layer("Via3", 49, 0)
METAL4 = Layer("Metal4", 50, 0)
METAL4_PIN = Layer("Metal4.pin", 50, 2)
METAL4_TEXT = Layer("Metal4.text", 50, 25)
METAL5 = Layer("Metal5", 67, 0)
METAL5_PIN = Layer("Metal5.pin", 67, 2)
METAL5_TEXT = Layer("Metal5.text", 67, 25)
MIM = Layer("MIM", 36, 0)
TOPVIA1 = Layer("TopVia1", 125, 0)
TOPMETAL1 = Layer("TopMetal1", 126, 0)
TOPMETAL1_PIN = Layer("TopMetal1.pin", 126, 2)
TOPMETAL1_TEXT = Layer("TopMetal1.text", 126, 25)
PSD = Layer("pSD", 14, 0)
SALBLOCK = Layer("SalBlock", 28, 0)
EXTBLOCK = Layer("EXTBlock", 111, 0)
POLYRES = Layer("PolyRes", 128, 0)
RES = Layer("RES", 24, 0)
NWELL = Layer("NWell", 31, 0)
NWELL_PIN = Layer("NWell.pin", 31, 2)
THICKGATEOX = Layer("ThickGateOx", 44, 0)
EMWIND = Layer("EmWind", 33, 0)
EMWIHV = Layer("EmWiHV", 156, 0)
PR_BOUNDARY = Layer("prBoundary", 189, 4)

PIN_LAYERS = {METAL1.name: METAL1_PIN, METAL2.name: METAL2_PIN, METAL3.name: METAL3_PIN, METAL4.name: METAL4_PIN,
              NWELL.name: NWELL_PIN,
              METAL5.name: METAL5_PIN, TOPMETAL1.name: TOPMETAL1_PIN}
TEXT_LAYERS = {METAL1.name: METAL1_TEXT, METAL2.name: METAL2_TEXT, METAL3.name: METAL3_TEXT, METAL4.name: METAL4_TEXT,
               METAL5.name: METAL5_TEXT, TOPMETAL1.name: TOPMETAL1_TEXT}

# rules
RULES = {
    r.name: r
    for r in (
        Rule("NW.a", 0.62, "min. NWell width"),
        Rule("NW.c1", 0.62, "min. NWell enclosure of P+Activ inside ThickGateOx"),
        Rule("NW.d1", 0.62, "min. NWell space to external N+Activ inside ThickGateOx"),
        Rule("NW.e", 0.24, "min. NWell enclosure of an NWell tie in N+Activ not inside ThickGateOx"),
        Rule("NW.f", 0.24, "min. NWell space to a substrate tie in P+Activ not inside ThickGateOx"),
        Rule("Act.a", 0.15, "min. Activ width"),
        Rule("Act.b", 0.21, "min. Activ space or notch"),
        Rule("Act.c", 0.23, "min. Activ drain/source extension"),
        Rule("Act.e", 0.15, "min. Activ enclosed area", "um2"),
        Rule("TGO.a", 0.27, "min. ThickGateOx extension over Activ"),
        Rule("TGO.b", 0.27, "min. space between ThickGateOx and Activ outside it"),
        Rule("TGO.c", 0.34, "min. ThickGateOx extension over GatPoly over Activ"),
        Rule("TGO.f", 0.86, "min. ThickGateOx width"),
        Rule("Gat.a3", 0.45, "min. GatPoly width for the channel length of a 3.3 V NFET"),
        Rule("Gat.a4", 0.40, "min. GatPoly width for the channel length of a 3.3 V PFET"),
        Rule("Gat.b", 0.18, "min. GatPoly space or notch"),
        Rule("Gat.b1", 0.25, "min. space between unrelated 3.3 V GatPoly over Activ"),
        Rule("Gat.c", 0.18, "min. GatPoly extension over Activ (end cap)"),
        Rule("Gat.d", 0.07, "min. GatPoly space to Activ"),
        Rule("pSD.a", 0.31, "min. pSD width"),
        Rule("pSD.b", 0.31, "min. pSD space or notch"),
        Rule("pSD.c", 0.18, "min. pSD enclosure of P+Activ in NWell"),
        Rule("pSD.c1", 0.03, "min. pSD enclosure of P+Activ in PWell"),
        Rule("pSD.d", 0.18, "min. pSD space to unrelated N+Activ in PWell"),
        Rule("pSD.d1", 0.03, "min. pSD space to N+Activ in NWell"),
        Rule("pSD.i1", 0.40, "min. pSD enclosure of a PFET gate inside ThickGateOx"),
        Rule("pSD.j1", 0.40, "min. pSD space to an NFET gate inside ThickGateOx"),
        Rule("pSD.l", 0.25, "min. pSD enclosed area", "um2"),
        Rule("EXTB.c", 0.31, "min. EXTBlock space to pSD"),
        Rule("Sal.c", 0.20, "min. SalBlock extension over Activ or GatPoly"),
        Rule("Rppd.a", 0.50, "min. GatPoly width of an rppd"),
        Rule("Rppd.b", 0.18, "min. pSD enclosure of the GatPoly of an rppd"),
        Rule("Rppd.c", 0.20, "min. and max. SalBlock space to Cont of an rppd"),
        Rule("Rppd.d", 0.18, "min. EXTBlock enclosure of the GatPoly of an rppd"),
        Rule("Rppd.e", 0.50, "min. SalBlock length of an rppd"),
        Rule("Rsil.a", 0.50, "min. GatPoly width of an rsil"),
        Rule("Rsil.b", 0.12, "min. RES space to Cont of an rsil"),
        Rule("Rsil.d", 0.18, "min. pSD space to the GatPoly of an rsil"),
        Rule("Rsil.e", 0.18, "min. EXTBlock enclosure of the GatPoly of an rsil"),
        Rule("Rsil.f", 0.50, "min. RES length of an rsil"),
        Rule("Cnt.a", 0.16, "min. and max. Cont width"),
        Rule("Cnt.b", 0.18, "min. Cont space"),
        Rule("Cnt.b1", 0.20, "min. Cont space in an array of more than 4 rows and 4 columns"),
        Rule("Cnt.c", 0.07, "min. Activ enclosure of Cont"),
        Rule("Cnt.d", 0.07, "min. GatPoly enclosure of Cont"),
        Rule("Cnt.e", 0.14, "min. Cont on GatPoly space to Activ"),
        Rule("Cnt.f", 0.11, "min. Cont on Activ space to GatPoly"),
        Rule("Cnt.g2", 0.09, "min. pSD overlap of Cont on pSD-Activ"),
        Rule("M1.a", 0.16, "min. Metal1 width"),
        Rule("M1.b", 0.18, "min. Metal1 space or notch"),
        Rule("M1.c", 0.00, "min. Metal1 enclosure of Cont"),
        Rule("M1.c1", 0.05, "min. Metal1 endcap enclosure of Cont"),
        Rule("M1.d", 0.09, "min. Metal1 area", "um2"),
        Rule("M1.e", 0.22, "min. Metal1 space beside a line wider than 0.3 um over a run above 1 um"),
        Rule("V1.a", 0.19, "min. and max. Via1 width"),
        Rule("V1.b", 0.22, "min. Via1 space"),
        Rule("V1.c", 0.01, "min. Metal1 enclosure of Via1"),
        Rule("V1.c1", 0.05, "min. Metal1 endcap enclosure of Via1"),
        Rule("M2.a", 0.20, "min. Metal2 width"),
        Rule("M2.b", 0.21, "min. Metal2 space or notch"),
        Rule("M2.c", 0.005, "min. Metal2 enclosure of Via1"),
        Rule("M2.c1", 0.05, "min. Metal2 endcap enclosure of Via1"),
        Rule("M2.d", 0.144, "min. Metal2 area", "um2"),
        Rule("M2.e", 0.24, "min. Metal2 space beside a line wider than 0.39 um over a run above 1 um"),
        Rule("V2.a", 0.19, "min. and max. Via2 width"),
        Rule("V2.b", 0.22, "min. Via2 space"),
        Rule("V2.c", 0.005, "min. Metal2 enclosure of Via2"),
        Rule("V2.c1", 0.05, "min. Metal2 endcap enclosure of Via2"),
        Rule("M3.a", 0.20, "min. Metal3 width"),
        Rule("M3.b", 0.21, "min. Metal3 space or notch"),
        Rule("M3.c", 0.005, "min. Metal3 enclosure of Via2"),
        Rule("M3.c1", 0.05, "min. Metal3 endcap enclosure of Via2"),
        Rule("M3.d", 0.144, "min. Metal3 area", "um2"),
        Rule("M3.e", 0.24, "min. Metal3 space beside a line wider than 0.39 um over a run above 1 um"),
        Rule("V3.a", 0.19, "min. and max. Via3 width"),
        Rule("V3.b", 0.22, "min. Via3 space"),
        Rule("V3.c", 0.005, "min. Metal3 enclosure of Via3"),
        Rule("V3.c1", 0.05, "min. Metal3 endcap enclosure of Via3"),
        Rule("M4.a", 0.20, "min. Metal4 width"),
        Rule("M4.b", 0.21, "min. Metal4 space or notch"),
        Rule("M4.c", 0.005, "min. Metal4 enclosure of Via3"),
        Rule("M4.c1", 0.05, "min. Metal4 endcap enclosure of Via3"),
        Rule("M4.d", 0.144, "min. Metal4 area", "um2"),
        Rule("TV1.a", 0.42, "min. and max. TopVia1 width"),
        Rule("TV1.b", 0.42, "min. TopVia1 space"),
        Rule("TV1.d", 0.42, "min. TopMetal1 enclosure of TopVia1"),
        Rule("TM1.a", 1.64, "min. TopMetal1 width"),
        Rule("MIM.a", 1.14, "min. MIM width"),
        Rule("MIM.b", 0.60, "min. MIM space"),
        Rule("MIM.c", 0.60, "min. Metal5 enclosure of MIM"),
        Rule("MIM.d", 0.36, "min. MIM enclosure of TopVia1"),
        Rule("MIM.f", 1.30, "min. MIM area per MIM device", "um2"),
        Rule("MIM.g", 5625.0, "max. MIM area per MIM device", "um2"),
        Rule("MIM.gR", 174800.0, "max. recommended total MIM area per chip", "um2"),
        Rule("LU.a", 20.0, "max. space from any P+Activ in NWell to an nSD-NWell tie"),
        Rule("LU.b", 20.0, "max. space from any N+Activ in PWell to a pSD-PWell tie"),
    )
}


def rule(name: str) -> float:
    return RULES[name].value


# Typical sheet resistance of the metals in ohm per square, as the kit's Magic extraction rules give them
SHEET_RESISTANCE = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088}

# kit devices
MOS_MODELS = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}
MOS_MIN_LENGTH_RULE = {"nmos": "Gat.a3", "pmos": "Gat.a4"}

# The kit's sg13_hv models are fitted from 0.3 um of finger width upwards.
MOS_MIN_FINGER_WIDTH_UM = 0.30

RESISTOR_MODELS = {"rppd": "rppd", "rsil": "rsil"}
RESISTOR_MIN_WIDTH_RULE = {"rppd": "Rppd.a", "rsil": "Rsil.a"}
RESISTOR_MIN_LENGTH_RULE = {"rppd": "Rppd.e", "rsil": "Rsil.f"}

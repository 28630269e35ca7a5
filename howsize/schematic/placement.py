"""Schematic placement and routes"""

from dataclasses import dataclass, field

from howsize.schematic.drawing import Box


@dataclass(frozen=True)
class Block:
    """One sheet's drawing as data.

    grid names coordinates. devices places each transistor by the x of its drain and source
    and the y of its gate, flipped so that the gate faces right. cells places subcircuit
    symbols by their origin. ports gives each port's direction, point, rotation and flip.
    routes lists each net's wires (see wiring.route); labels names the pins whose net joins
    by name. A body on its source's net is wired to the source; any other body gets a short wire
    and a label.
    """
    grid: dict
    devices: dict = field(default_factory=dict)   # role: (x, y, flipped)
    cells: dict = field(default_factory=dict)     # instance: (cell, x, y)
    ports: dict = field(default_factory=dict)     # net: (direction, x, y, rotation, flip)
    routes: dict = field(default_factory=dict)    # net: (route, ...)
    labels: tuple = ()
    labelled: tuple = ()                          # bias nets that may join by label


# length of the wire from a body to its label, past the kit symbol's w, l, ng and m text
BODY_REACH = 80

OTA = Block(
    grid={"b1": 100, "bpc": 280, "bnc": 460, "bp": 640, "L": 860, "C": 1100, "R": 1340, "mir": 980, "out": 1560,
          "edge": -60, "vdd": 0, "top": 100, "fold": 190, "casp": 260, "mid": 340, "casn": 420, "x": 490,
          "bot": 560, "lane": 640, "vss": 680, "pair": 300, "tail": 440, "inp": 280, "inn": 320},
    devices={
        # bias network, left
        "MB1": ("b1", "bot", True), "MB4": ("bpc", "bot", False), "MB5": ("bpc", "top", True),
        "MB6": ("bnc", "top", True), "MB7": ("bnc", "bot", True), "MB3": ("bp", "top", True),
        "MB2": ("bp", "bot", False),
        # folded branches, gates towards the middle
        "M6": ("L", "casp", True), "M8": ("L", "casn", True), "M10": ("L", "bot", True),
        "M7": ("R", "casp", False), "M9": ("R", "casn", False), "M11": ("R", "bot", False),
        # tail under the pair
        "M3": ("C", "tail", False),
    },
    cells={"xsources": ("ota_source_array", "C", "top"), "xpair": ("ota_input_pair", "C", "pair")},
    ports={"VDD": ("inout", "edge", "vdd", 0, True), "VSS": ("inout", "edge", "vss", 0, True),
           "IBIAS": ("in", "edge", "x", 0, False), "INP": ("in", "edge", "inp", 0, False),
           "INN": ("in", "edge", "inn", 0, False), "OUT": ("out", "out", "mid", 0, False)},
    routes={
        "VDD": ("port:VDD x=C", "MB5.S y=vdd", "MB6.S y=vdd", "MB3.S y=vdd", "xsources.VDD y=vdd"),
        "VSS": ("port:VSS x=R", "MB1.S y=vss", "MB4.S y=vss", "MB7.S y=vss", "MB2.S y=vss", "M10.S y=vss",
                "M3.S y=vss", "M11.S y=vss"),
        "IBIAS": ("port:IBIAS x=b1 MB1.D", "MB1.G y=x x=b1", "MB1.G MB4.G", "MB4.G y=lane x=600 MB2.G"),
        "BIASP": ("MB3.D MB2.D", "MB3.G y=fold x=bp", "MB6.G y=fold x=bp", "MB3.G xsources.BIASP"),
        "BIASPC": ("MB5.D MB4.D", "MB5.G y=fold x=bpc"),
        "BIASNC": ("MB6.D MB7.D", "MB7.G y=x x=bnc"),
        "FOLD1": ("xsources.FOLD1 M6.S", "xpair.FOLD1 y=fold x=L"),
        "FOLD2": ("xsources.FOLD2 M7.S", "xpair.FOLD2 y=fold x=R"),
        "TAIL": ("xpair.TAIL M3.D",),
        "MIR": ("M6.D M8.D", "M10.G M11.G", "@L,mid x=mir y=bot"),
        "OUT": ("M7.D M9.D", "@R,mid port:OUT"),
        "X1": ("M8.S M10.D",),
        "X2": ("M9.S M11.D",),
    },
    labels=("M6.G", "M7.G", "M8.G", "M9.G", "M3.G", "xpair.INP", "xpair.INN", "xpair.VSS"),
    labelled=("BIASPC", "BIASNC"),
)

# the central cells, their devices A and B
CELL_BLOCKS = {
    "ota_input_pair": Block(
        grid={"a": 200, "b": 480, "mid": 340, "row": 100, "top": 20, "tail": 160, "port": 220, "lane": 560,
              "edge": 40, "inn": 260, "body": 320},
        devices={"A": ("a", "row", False), "B": ("b", "row", True)},
        ports={"FOLD1": ("inout", "a", "top", 3, False), "FOLD2": ("inout", "b", "top", 3, False),
               "TAIL": ("inout", "mid", "port", 1, False), "INP": ("in", "edge", "row", 0, False),
               "INN": ("in", "edge", "inn", 0, False), "VSS": ("inout", "edge", "body", 0, True)},
        routes={"FOLD1": ("A.D port:FOLD1",), "FOLD2": ("B.D port:FOLD2",),
                "TAIL": ("A.S y=tail x=b B.S", "port:TAIL y=tail"),
                "INP": ("port:INP A.G",), "INN": ("port:INN x=lane ^B.G",)},
    ),
    "ota_source_array": Block(
        grid={"a": 200, "b": 480, "mid": 340, "row": 100, "vdd": 0, "port": 200, "lane": 240, "edge": 40},
        devices={"A": ("a", "row", True), "B": ("b", "row", False)},
        ports={"VDD": ("inout", "edge", "vdd", 0, True), "BIASP": ("in", "edge", "lane", 0, False),
               "FOLD1": ("inout", "a", "port", 1, False), "FOLD2": ("inout", "b", "port", 1, False)},
        routes={"VDD": ("port:VDD x=b", "A.S y=vdd", "B.S y=vdd"),
                "BIASP": ("A.G B.G", "@mid,row y=lane port:BIASP"),
                "FOLD1": ("A.D port:FOLD1",), "FOLD2": ("B.D port:FOLD2",)},
    ),
}

# symbols of the cells, their pins placed where the OTA sheet's wires meet them
SYMBOLS = {
    "ota": Box(80, 60, {"INP": ("left", -20), "INN": ("left", 20), "OUT": ("right", 0), "VDD": ("top", 20),
                        "IBIAS": ("top", -40), "VSS": ("bottom", 0)}),
    "ota_input_pair": Box(70, 40, {"INP": ("left", -20), "INN": ("left", 20), "FOLD1": ("top", -40),
                                   "FOLD2": ("top", 40), "TAIL": ("bottom", 0), "VSS": ("right", 20)}, stub=10),
    "ota_source_array": Box(260, 40, {"BIASP": ("left", 0), "FOLD1": ("bottom", -240), "FOLD2": ("bottom", 240),
                                      "VDD": ("top", 0)}),
}

# testbenches: the OTA in the middle, supply on the left, load on the right, feedback below
BENCH_GRID = {"vdd": 60, "gnd": 640, "fb": 460, "out": 300, "fbx": 460, "join": 760, "load": 820}

BENCH_PARTS = {
    "x1": (600, 300, 0, False),
    "VDD": (100, 300, 0, False),
    "IB": (560, 140, 0, False),
    "VINP": (340, 380, 0, False),
    "CL": (820, 400, 0, False),
    "VT": (700, 460, 3, False),
    "IT": (520, 490, 2, False),
    "LFB": (700, 460, 1, False),
    "CFB": (640, 490, 0, False),
    "VCM": (540, 460, 3, False),
}

_COMMON = ("VDD.p y=vdd x=620 x1.VDD", "IB.p y=vdd", "IB.m x1.IBIAS", "VINP.p ^x1.INP", "x1.OUT x=load CL.p",
           "VDD.m y=gnd x=load CL.m", "VINP.m y=gnd", "x1.VSS y=gnd")

BENCH_ROUTES = {
    "follower": _COMMON + ("x1.INN x=fbx y=fb x=join y=out",),
    "probe": _COMMON + ("x1.INN x=fbx y=fb VT.p", "VT.m x=join y=out", "IT.p y=gnd"),
    "open_loop": _COMMON + ("x1.INN x=fbx y=fb VCM.p", "VCM.m CFB.p LFB.m", "LFB.p x=join y=out", "CFB.m y=gnd"),
}

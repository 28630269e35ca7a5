"""OTA devices and nets"""

from dataclasses import dataclass, replace

PORTS = ("VDD", "VSS", "INP", "INN", "OUT", "IBIAS")

# name: role, type, drain, gate, source, bulk
TOPOLOGY = {
    "M1": ("input pair", "nmos", "FOLD1", "INP", "TAIL", "VSS"),
    "M2": ("input pair", "nmos", "FOLD2", "INN", "TAIL", "VSS"),
    "M3": ("tail current source", "nmos", "TAIL", "IBIAS", "VSS", "VSS"),
    "M4": ("folding current source", "pmos", "FOLD1", "BIASP", "VDD", "VDD"),
    "M5": ("folding current source", "pmos", "FOLD2", "BIASP", "VDD", "VDD"),
    "M6": ("folding cascode", "pmos", "MIR", "BIASPC", "FOLD1", "VDD"),
    "M7": ("folding cascode", "pmos", "OUT", "BIASPC", "FOLD2", "VDD"),
    "M8": ("mirror cascode", "nmos", "MIR", "BIASNC", "X1", "VSS"),
    "M9": ("mirror cascode", "nmos", "OUT", "BIASNC", "X2", "VSS"),
    "M10": ("mirror", "nmos", "X1", "MIR", "VSS", "VSS"),
    "M11": ("mirror", "nmos", "X2", "MIR", "VSS", "VSS"),
    "MB1": ("IBIAS diode", "nmos", "IBIAS", "IBIAS", "VSS", "VSS"),
    "MB2": ("PMOS bias sink", "nmos", "BIASP", "IBIAS", "VSS", "VSS"),
    "MB3": ("PMOS bias diode", "pmos", "BIASP", "BIASP", "VDD", "VDD"),
    "MB4": ("PMOS cascode bias sink", "nmos", "BIASPC", "IBIAS", "VSS", "VSS"),
    "MB5": ("PMOS cascode bias diode", "pmos", "BIASPC", "BIASPC", "VDD", "VDD"),
    "MB6": ("NMOS cascode bias source", "pmos", "BIASNC", "BIASP", "VDD", "VDD"),
    "MB7": ("NMOS cascode bias diode", "nmos", "BIASNC", "BIASNC", "VSS", "VSS"),
}

# devices drawn in the central cells
CELL_DEVICES = {"M1": "ota_input_pair", "M2": "ota_input_pair", "M4": "ota_source_array", "M5": "ota_source_array"}


@dataclass(frozen=True)
class Device:
    name: str
    length_um: float
    unit_width_um: float
    fingers: int
    units: int

    @property
    def role(self):
        return TOPOLOGY[self.name][0]

    @property
    def kind(self):
        return TOPOLOGY[self.name][1]

    @property
    def model(self):
        return f"sg13_lv_{self.kind}"

    @property
    def nets(self):
        return TOPOLOGY[self.name][2:]

    @property
    def width_um(self):
        return self.unit_width_um * self.units

    def resized(self, **changes):
        return replace(self, **changes)


# the two central cells, each a matched array of devices A and B
@dataclass(frozen=True)
class Cell:
    name: str
    section: str
    ports: tuple
    body: str
    devices: dict
    nets: dict


CELLS = {
    cell.name: cell
    for cell in (
        Cell(
            name="ota_input_pair",
            section="input_pair",
            ports=("INP", "INN", "FOLD1", "FOLD2", "TAIL", "VSS"),
            body="VSS",
            devices={"A": "M1", "B": "M2"},
            nets={"A": {"D": "FOLD1", "G": "INP", "S": "TAIL"}, "B": {"D": "FOLD2", "G": "INN", "S": "TAIL"}},
        ),
        Cell(
            name="ota_source_array",
            section="source_array",
            ports=("BIASP", "FOLD1", "FOLD2", "VDD"),
            body="VDD",
            devices={"A": "M4", "B": "M5"},
            nets={"A": {"D": "FOLD1", "G": "BIASP", "S": "VDD"}, "B": {"D": "FOLD2", "G": "BIASP", "S": "VDD"}},
        ),
    )
}

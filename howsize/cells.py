"""OTA central cells"""

from dataclasses import dataclass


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

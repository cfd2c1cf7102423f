from .cell import CellFacts, cell_facts, signal_pins
from .files import KitFiles, kit_files
from .lef import lef_area
from .netlist import subckt_pins
from .table import (DEFAULT_PDK_ROOT, KITS, NAMES, PG_PINS, PROCESSES, Kit, KitError, kit, pdk_root,
                    primary_pins, supply_of)
from .verilog import pin_directions

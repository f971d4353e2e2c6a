# Shared test inputs

import subprocess
from pathlib import Path

import pytest

TESTS = Path(__file__).resolve().parent
ROOT = TESTS.parent
CASES = TESTS / "cases" / "qcrit"
NGSPICE_CASES = TESTS / "cases" / "ngspice"
CELL_NETLIST = ROOT / "build" / "cells" / "sibra_bitcell.spice"
NEIGHBOURHOOD = ROOT / "spice" / "sibra_nbhd.sp"

# bit cell as xschem netlists it
BITCELL = """** sch_path: cells/sibra_bitcell.sch
.subckt sibra_bitcell BL BLB WL VDDA VSS
XMP1 q qb VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN1 q qb VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP2 qb q VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN2 qb q VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMA1 BL WL q VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XMA2 BLB WL qb VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XC1 VSS q cap_cmim w=2u l=2u m=1
XC2 VSS qb cap_cmim w=2u l=2u m=1
.ends
.end
"""


@pytest.fixture
def cases():
    return CASES


@pytest.fixture(scope="module")
def cell_netlist():
    if not CELL_NETLIST.is_file():
        print(f"netlisting {CELL_NETLIST.relative_to(ROOT)}")
        subprocess.run(["make", str(CELL_NETLIST.relative_to(ROOT))], cwd=ROOT, check=True)
    return CELL_NETLIST


def joined(folder, *paths):
    """One netlist of several files, as signoff hands it to a bench that lists several cells."""
    target = Path(folder) / "cells.spice"
    target.write_text("\n".join(Path(path).read_text() for path in paths))
    return target

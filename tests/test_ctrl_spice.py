"""Control SPICE writer tests"""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
KIT_SPICE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# expected nets of ctrl_small.json, by cell type and kit pin
SMALL_CELLS = {
    "sg13g2_dfrbpq_1": {"Q": "DOUT0", "CLK": "CLK", "D": "state_0_", "RESET_B": "VDDL"},
    "sg13g2_mux2_1": {"X": "state_0_", "A0": "DOUT0", "A1": "DIN0", "S": "EN"},
    "sg13g2_nand2_1": {"Y": "net11", "A": "DIN1", "B": "EN"},
    "sg13g2_inv_1": {"Y": "DOUT1", "A": "net11"},
    "sg13g2_nor2_1": {"Y": "FLAG", "A": "net11", "B": "VSS"},
}


# wire loads of ctrl_routed.json in the flow's SPEF form, written at test time so that no
# extraction file is committed
ROUTED_SPEF = """\
*SPEF "ieee 1481-1999"
*DESIGN "ctrl_small"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 CLK
*2 DIN[1]
*3 net11
*4 FLAG

*PORTS
*1 I
*2 I
*4 O

*D_NET *1 0.00876445
*CONN
*P CLK I
*I *7:CLK I *D sg13g2_dfrbpq_1
*CAP
1 CLK 0.004
2 *7:CLK 0.00476445
*RES
1 CLK *7:CLK 12.5
*END

*D_NET *2 0.0025
*CONN
*P DIN[1] I
*CAP
1 DIN[1] 0.0025
*END

*D_NET state\\[0\\] 0.001234
*CONN
*CAP
1 state\\[0\\] 0.001234
*END

*D_NET *3 0.004
*CONN
*CAP
1 *3 0.004
*END

*D_NET *4 0
*CONN
*END
"""

# the faulty copies differ from it in one place each
BAD_SPEF = {
    "cut": ROUTED_SPEF[:ROUTED_SPEF.index("*END\n\n*D_NET *4") + 2],
    "badcap": ROUTED_SPEF.replace("*D_NET *2 0.0025\n", "*D_NET *2 0.00x25\n", 1),
    "unknown": ROUTED_SPEF.replace("*3 net11\n", "*3 net12\n", 1),
}


def write_spef(folder, name, text):
    path = folder / f"ctrl_routed_{name}.spef"
    path.write_text(text)
    return path


def run_writer(netlist, output, *options):
    print(f"running ctrl_spice on {Path(netlist).name}")
    command = [sys.executable, "-m", "helda.ctrl_spice", "--kit", str(KIT_SPICE), *options, str(netlist), str(output)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)


def kit_pin_order():
    pins = {}
    for line in KIT_SPICE.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            pins[words[1]] = words[2:]
    assert pins, f"no cells read from {KIT_SPICE}"
    return pins


def subckt_ports(text):
    joined = re.sub(r"\n\+", " ", text)
    headers = [line.split() for line in joined.splitlines() if line.lower().startswith(".subckt")]
    assert len(headers) == 1, "expected exactly one .subckt"
    return headers[0][1], headers[0][2:]


@pytest.fixture
def small(tmp_path):
    output = tmp_path / "ctrl_small.sp"
    result = run_writer(CASES / "ctrl_small.json", output, "--ports", "CLK EN DIN DOUT FLAG")
    assert result.returncode == 0, result.stderr
    return result, output.read_text()


def test_port_order(small):
    _, text = small
    name, ports = subckt_ports(text)
    assert name == "ctrl_small"
    assert ports == ["CLK", "EN", "DIN1", "DIN0", "DOUT1", "DOUT0", "FLAG", "VDDL", "VSS"]


def test_port_order_from_json(tmp_path):
    output = tmp_path / "ctrl_small.sp"
    result = run_writer(CASES / "ctrl_small.json", output)
    assert result.returncode == 0, result.stderr
    _, ports = subckt_ports(output.read_text())
    assert ports == ["DOUT1", "DOUT0", "CLK", "FLAG", "DIN1", "DIN0", "EN", "VDDL", "VSS"]


def test_cell_pins_follow_kit(small):
    _, text = small
    kit = kit_pin_order()
    instances = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert sorted(words[-1] for words in instances) == sorted(SMALL_CELLS)

    for words in instances:
        kind = words[-1]
        print(f"checking {words[0]} {kind}")
        expected = dict(SMALL_CELLS[kind], VDD="VDDL", VSS="VSS")
        assert words[1:-1] == [expected[pin] for pin in kit[kind]]


def test_output_form(small):
    result, text = small
    first = text.splitlines()[0]
    assert first.startswith("*") and "generated" in first and "helda/ctrl_spice.py" in first
    assert not re.search(r"[\[\]\\$]", text.split("\n", 1)[1])
    assert "sg13_lv_nmos" not in text
    assert "5 cells" in result.stdout


@pytest.mark.parametrize("case, message", [
    ("ctrl_badcell.json", "sg13g2_nand7_1"),
    ("ctrl_badpin.json", "no pin Z"),
    ("ctrl_open.json", "pin B"),
    ("ctrl_truncated.json", "not valid JSON"),
    ("ctrl_missing.json", "cannot read"),
])
def test_bad_netlist_fails(tmp_path, case, message):
    output = tmp_path / "out.sp"
    result = run_writer(CASES / case, output)
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()


def test_unknown_port_in_order_fails(tmp_path):
    result = run_writer(CASES / "ctrl_small.json", tmp_path / "out.sp", "--ports", "CLK EN DIN DOUT FLAG RST_N")
    assert result.returncode != 0
    assert "no port RST_N" in result.stderr


def test_missing_kit_fails(tmp_path):
    command = [sys.executable, "-m", "helda.ctrl_spice", "--kit", str(tmp_path / "nokit.spice"),
               str(CASES / "ctrl_small.json"), str(tmp_path / "out.sp")]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "cannot read kit SPICE" in result.stderr


@pytest.fixture
def routed(tmp_path):
    output = tmp_path / "ctrl_routed.sp"
    spef = write_spef(tmp_path, "good", ROUTED_SPEF)
    result = run_writer(CASES / "ctrl_routed.json", output, "--ports", "CLK EN DIN DOUT FLAG",
                        "--spef", str(spef))
    assert result.returncode == 0, result.stderr
    return result, output.read_text()


def test_routed_wire_loads(routed):
    result, text = routed
    loads = {node: value.split("=")[1] for node, value in
             ((line.split()[1], line.split()[4]) for line in text.splitlines() if " cparasitic " in line)}
    assert loads == {"CLK": "8.764f", "DIN1": "2.5f", "state_0_": "1.234f", "net11": "4f"}
    assert all(line.split()[2] == "VSS" for line in text.splitlines() if " cparasitic " in line)
    assert "16.5 fF of wiring" in result.stdout


def test_routed_cells(routed):
    result, text = routed
    kinds = [line.split()[-1] for line in text.splitlines() if line.startswith("X") and " cparasitic " not in line]
    assert sorted(kinds) == sorted(list(SMALL_CELLS) + ["sg13g2_inv_1"])
    assert "fill" not in text and "decap" not in text
    assert "left out 2 fill and decap cells" in result.stdout

    # the clock load's output is open, on a node of its own
    load = [line.split() for line in text.splitlines() if line.startswith("X") and "open_clkload0_Y" in line]
    assert load == [["X8", "open_clkload0_Y", "CLK", "VDDL", "VSS", "sg13g2_inv_1"]]


def test_routed_port_order(routed):
    _, text = routed
    assert subckt_ports(text) == ("ctrl_small", ["CLK", "EN", "DIN1", "DIN0", "DOUT1", "DOUT0", "FLAG", "VDDL", "VSS"])


@pytest.mark.parametrize("spef, message", [
    ("cut", "cut short"),
    ("badcap", "cannot read the capacitance of DIN[1]"),
    ("unknown", "net12 is not a net"),
    ("missing", "cannot read SPEF"),
])
def test_bad_spef_fails(tmp_path, spef, message):
    output = tmp_path / "out.sp"
    path = write_spef(tmp_path, spef, BAD_SPEF[spef]) if spef in BAD_SPEF else tmp_path / "ctrl_routed_missing.spef"
    result = run_writer(CASES / "ctrl_routed.json", output, "--spef", str(path))
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()

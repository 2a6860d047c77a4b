# Planted fault patches

import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "tests/faults" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_leakage_patch_matches_the_committed_deck():
    generator = load("leakage_no_initial_conditions")
    text, removed = generator.patch_text()
    assert removed > 0
    assert text == generator.PATCH.read_text(), "run tests/faults/leakage_no_initial_conditions.py again"


def test_leakage_patch_keeps_guesses_off_the_storage_nodes_only():
    generator = load("leakage_no_initial_conditions")
    lines = [".ic v(xa.xmac.xcol1.xc0.q)=0\n",
             ".nodeset v(xa.xmac.xcol1.xc0.qb)={1.0*vdd} v(xa.xctrl.byp_q)={0.0*vdd} v(xa.xmac.xcol1.xsa.srqb)={1.0*vdd}\n",
             ".nodeset v(xa.xmac.xs0.xcol_xc3_qb)={1.0*vdd}\n",
             "XA a b helda_top\n"]
    assert generator.strip(lines) == [".nodeset v(xa.xctrl.byp_q)={0.0*vdd}\n", "XA a b helda_top\n"]


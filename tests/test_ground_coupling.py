"""layout/ground_coupling.py: the couplings of lagaz_comp under 0.1 fF go to
vss at both ends, and nothing else changes."""

import pytest

import ground_coupling as gc

NETLIST = """* lagaz_comp, extracted by Magic
.subckt other a b
C0 a b 0.01f
.ends other
.subckt lagaz_comp inp inn vss
X5 fn inp tail vss sg13_lv_nmos w=2u l=0.2u
Cw0 fn fp 5e-17
Cw1 fn tail 2.5e-16
Cw2 fn vss 1e-18
Cw3 fp tail 3e-17
.ends lagaz_comp
""".splitlines()


def test_small_couplings_grounded_at_both_ends():
    out, moved = gc.ground_small_couplings(NETLIST)
    assert moved == 2
    assert "Cw1 fn tail 2.5e-16" in out       # 0.25 fF: kept as a coupling
    assert "Cw2 fn vss 1e-18" in out          # to vss: kept however small
    assert "C0 a b 0.01f" in out              # another subcircuit: untouched
    assert not any(line.startswith(("Cw0", "Cw3")) for line in out)
    grounded = {w[1]: float(w[3]) for w in (line.split() for line in out) if w[0].startswith("Cgnd")}
    assert grounded == pytest.approx({"fn": 5e-17, "fp": 8e-17, "tail": 3e-17})
    assert all(line.split()[2] == "vss" for line in out if line.startswith("Cgnd"))
    assert out.index(".ends lagaz_comp") > max(i for i, line in enumerate(out) if line.startswith("Cgnd"))


def test_units_and_unread_lines():
    assert gc.farads("50a") == pytest.approx(5e-17)
    assert gc.farads("0.05fF") == pytest.approx(5e-17)
    assert gc.farads("1.2e-16") == pytest.approx(1.2e-16)
    with pytest.raises(ValueError):
        gc.farads("5 fF")
    with pytest.raises(ValueError):
        gc.ground_small_couplings([".subckt lagaz_comp a", "C1 a b", ".ends lagaz_comp"])
    with pytest.raises(ValueError):
        gc.ground_small_couplings([".subckt other a", "C1 a b 1e-18", ".ends other"])

"""Tests of suksleep/netcap.py: a known netlist, unequal values in both orders of the terminals,
and a missing net or a garbled value, which must fail."""
import pytest

from suksleep import netcap

NETLIST = """* a made-up extraction
X0 a b c d sky130_fd_pr__nfet_01v8 w=0.42 l=0.3
C0 WL[0] VSUBS 2f
C1 BL[0] WL[0] 0.5f
C2 WL[0] BL[1] 3e-16
C3 WL[1] VSS 0.001p
C4 WL[0] WL[0] 9f
""".splitlines()


def test_known_answer():
    caps = netcap.capacitors(NETLIST)
    total, ground = netcap.net_caps(caps, "WL[0]")
    assert total == pytest.approx(2.8e-15)    # 2 + 0.5 + 0.3; the self-loop C4 is no load
    assert ground == pytest.approx(2e-15)
    assert netcap.net_caps(caps, "WL[1]") == (pytest.approx(1e-15), pytest.approx(1e-15))


def test_either_terminal_order():
    # BL[0] is the second terminal of C1, BL[1] the second of C2: each sees only its own
    assert netcap.net_caps(netcap.capacitors(NETLIST), "BL[0]")[0] == pytest.approx(0.5e-15)
    assert netcap.net_caps(netcap.capacitors(NETLIST), "BL[1]")[0] == pytest.approx(0.3e-15)
    swapped = ["C0 VSUBS WL[0] 2f", "C1 WL[0] BL[0] 0.5f"]
    assert netcap.net_caps(netcap.capacitors(swapped), "WL[0]") == (
        pytest.approx(2.5e-15), pytest.approx(2e-15))


def test_units():
    assert netcap.value("1.5f") == pytest.approx(1.5e-15)
    assert netcap.value("2e-15") == pytest.approx(2e-15)
    assert netcap.value("0.3p") == pytest.approx(0.3e-12)


def test_missing_net_fails():
    with pytest.raises(KeyError):
        netcap.net_caps(netcap.capacitors(NETLIST), "WL[7]")


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        netcap.capacitors(["C0 WL[0] VSUBS 2ff0x"])
    with pytest.raises(ValueError):
        netcap.capacitors(["C0 WL[0] VSUBS"])

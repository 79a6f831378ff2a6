from types import SimpleNamespace

import pytest

from dryss import layout
from dryss.decks import BenchError, divider_front
from dryss.settle import RING_NETS, parasitic_cards, spice_value

SCHEMATIC_VCO = """.subckt vco VDD VSS NBIAS BYPASS VCTRL BAND3 BAND2 BAND1 BAND0 CK TAP
XC1 R1S0 MID sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=1 m=1
CL10 R1 R1S0 0.6f m=1
CW1 R1 VSS 3f m=1
CL1 R1 VSS 15f m=1
CW2 R2 VSS 3f m=1
CW3 R3 VSS 3f m=1
CWT TAP VSS 3f m=1
.ends
"""

# Capacitor cards as Magic's C-only extraction writes them: numbered names, other nets by position, pF values.
EXTRACTED_VCO = """.subckt vco VDD VSS NBIAS BYPASS VCTRL BAND3 BAND2 BAND1 BAND0 CK TAP
X0 R2 R1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.3p pd=2.2u as=0.3p ps=2.2u w=1u l=0.15u
C0 R1 VSS 0.0094p
C1 R1 a_120_340# 0.35f
C2 R2 VSS 9.9f
C3 R3
+ VSS 4.9f m=2
C4 TAP R3 1e-15
.ends
"""

DIVIDER = """.subckt divider VDD VSS CK TAP SCLK N4 N3 N2 N1 N0 M2 M1 M0 RST NSTARVE DIV PULSE
XMP1 CKB CK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
XMN1 CKB CK VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1
+ nf=1
XMP46 TAPB TAP VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.7 nf=1
XMN59 TAPB TAP tapb_s VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1
XMN101 tapb_s NSTARVE VSS VSS sky130_fd_pr__nfet_01v8 L=0.3 W=1.5 nf=1
XMP80 CKP CKB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
XMN102 CKP CKB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XMN5 Q CKP D VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
.ends
"""


def totals(text):
    cards = parasitic_cards(text, RING_NETS)
    return {net: sum(value for first, second, value in cards if net.lower() in (first.lower(), second.lower()))
            for net in RING_NETS}


def test_spice_values():
    assert spice_value("3f") == pytest.approx(3e-15)
    assert spice_value("0.0094p") == pytest.approx(9.4e-15)
    assert spice_value("1e-15") == pytest.approx(1e-15)
    assert spice_value("2fF") == pytest.approx(2e-15)
    assert spice_value("{cw}") is None
    assert spice_value("1meg") is None


def test_schematic_cards_leave_out_the_mim_bank():
    found = totals(SCHEMATIC_VCO)
    assert found["R1"] == pytest.approx(18.6e-15)
    assert found["TAP"] == pytest.approx(3e-15)


def test_extracted_cards_count_couplings_on_both_nets():
    found = totals(EXTRACTED_VCO)
    assert found["R1"] == pytest.approx(9.75e-15)
    assert found["R3"] == pytest.approx(10.8e-15)
    assert found["TAP"] == pytest.approx(1e-15)


def test_unreadable_capacitor_fails():
    with pytest.raises(BenchError):
        parasitic_cards(".subckt vco R1 VSS\nC9 R1 VSS {cw}\n.ends\n", RING_NETS)


def test_divider_front_keeps_the_input_stages(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(DIVIDER)
    lines = divider_front(SimpleNamespace(netlist=netlist))
    names = {line.split()[0] for line in lines[1:-1]}
    assert names == {"XMP1", "XMN1", "XMP46", "XMN59", "XMN101", "XMP80", "XMN102"}
    assert lines[0] == ".subckt divider_front VDD VSS CK TAP NSTARVE"


def test_divider_front_refuses_an_undriven_gate(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(DIVIDER.replace("XMN101 tapb_s NSTARVE", "XMN101 tapb_s HOLD"))
    with pytest.raises(BenchError):
        divider_front(SimpleNamespace(netlist=netlist))


# FOLDED FINGERS
# Three fingers of one device between PS and PSS, the middle one turned round as Magic writes shared diffusions, a
# finger of another width beside them, and a capacitor card.
FINGERS = """.subckt vco VDD VSS
X0 PS PB PSS VDD sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.29 as=5.8 ps=40.58 w=20 l=0.35
X1 PSS PB PS VDD sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=0.35
X2 PS PB PSS VDD sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.29
+ as=2.9 ps=20.29 w=20 l=0.35
X3 PS PB PSS VDD sky130_fd_pr__pfet_01v8_lvt ad=1 pd=5 as=1 ps=5 w=4 l=0.35
C0 PS VSS 1.5e-15
.ends
"""


def test_fold_keeps_each_net_junction(tmp_path):
    source, target = tmp_path / "vco.spice", tmp_path / "folded.spice"
    source.write_text(FINGERS)
    layout.fold(source, target)
    devices = [line.split() for line in target.read_text().splitlines() if line.startswith("X")]
    assert len(devices) == 2
    folded = dict(field.split("=") for field in devices[0][6:])
    assert devices[0][1:5] == ["PS", "PB", "PSS", "VDD"] and folded["m"] == "3" and folded["w"] == "20"
    # PS holds 2.9 + 2.9 + 2.9 um2 and PSS 5.8 + 2.9 + 2.9 um2 over the three fingers.
    assert float(folded["ad"]) * 3 == pytest.approx(8.7)
    assert float(folded["as"]) * 3 == pytest.approx(11.6)
    assert float(folded["ps"]) * 3 == pytest.approx(81.16)
    assert dict(field.split("=") for field in devices[1][6:])["m"] == "1"
    assert "C0 PS VSS 1.5e-15" in target.read_text()


def test_fold_refuses_a_missing_netlist(tmp_path):
    with pytest.raises(layout.LayoutError):
        layout.fold(tmp_path / "none.spice", tmp_path / "folded.spice")


# JOINED SEGMENTS
# A filter resistor in three segments with a capacitor on each inner net, two parallel copies of a degeneration
# resistor, and a segment whose inner net also reaches a gate, which must stay apart.
SEGMENTS = """.subckt vco VDD VSS VG VREF
X0 VG a VSS sky130_fd_pr__res_xhigh_po_0p35 l=10
X1 b a VSS sky130_fd_pr__res_xhigh_po_0p35 l=10
X2 b VREF VSS sky130_fd_pr__res_xhigh_po_0p35 l=20
X3 VSS FR VSS sky130_fd_pr__res_high_po w=2 l=9
X4 FR VSS VSS sky130_fd_pr__res_high_po w=2 l=9
X5 VDD c VSS sky130_fd_pr__res_high_po w=2 l=1
X6 c VREF VSS sky130_fd_pr__res_high_po w=2 l=1
X7 VSS c VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=1
X8 VREF VREF FR VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=10 l=1
C0 a VSS 4e-15
C1 b VDD 2e-15
.ends
"""


def test_join_segments_keeps_length_and_capacitance(tmp_path):
    source, target = tmp_path / "vco.spice", tmp_path / "folded.spice"
    source.write_text(SEGMENTS)
    layout.fold(source, target)
    text = target.read_text()
    resistors = [line.split() for line in text.splitlines() if "__res_" in line]
    filter_resistor = [fields for fields in resistors if "VG" in fields]
    assert len(filter_resistor) == 1 and set(filter_resistor[0][1:3]) == {"VG", "VREF"}
    assert "l=40" in filter_resistor[0] and "m=1" in filter_resistor[0]
    assert [fields for fields in resistors if "FR" in fields][0][-1] == "m=2"
    assert sum(1 for fields in resistors if "c" in fields[1:3]) == 2
    # a sits a quarter along the chain from VG and b half way, so their capacitance splits between VG and VREF so.
    capacitors = {tuple(line.split()[1:3]): float(line.split()[3]) for line in text.splitlines() if line.startswith("C")}
    assert capacitors[("VG", "VSS")] == pytest.approx(3e-15)
    assert capacitors[("VREF", "VSS")] == pytest.approx(1e-15)
    assert capacitors[("VG", "VDD")] == pytest.approx(1e-15)
    assert capacitors[("VREF", "VDD")] == pytest.approx(1e-15)

import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CELLS = sorted(path.stem for path in (ROOT / "xschem").glob("letra_*.sch"))

DRAWN = {
    "letra_trim_switch": """
.subckt letra_trim_switch VIN TAP IN TM TMB VSS
XSS VIN TMB IN VSS sg13_hv_nmos w=1u l=0.45u ng=1
XSH IN TM TAP VSS sg13_hv_nmos w=1u l=0.45u ng=1
""",
    "letra_preamp": """
.subckt letra_preamp IN TAP OUTP OUTM VBP VDDA VSS
XMT CS VBP VDDA VDDA sg13_hv_pmos w=30u l=1u ng=6
XM1 OUTM IN CS W1 sg13_hv_pmos w=20u l=0.5u ng=4
XM2 OUTP TAP CS W2 sg13_hv_pmos w=20u l=0.5u ng=4
XF1 VSS IN W1 W1 sg13_hv_pmos w=4u l=0.5u ng=1
XF2 VSS TAP W2 W2 sg13_hv_pmos w=4u l=0.5u ng=1
XS1 W1 VBP VDDA VDDA sg13_hv_pmos w=10u l=1u ng=2
XS2 W2 VBP VDDA VDDA sg13_hv_pmos w=10u l=1u ng=2
XRM OUTM VSS VSS rppd w=0.5u l=26u b=0
XRP OUTP VSS VSS rppd w=0.5u l=26u b=0
XDW1 W1 VSS ddnwpsub w=5.55u l=9.05u
XDF1 W1 VSS ddnwpsub w=2.44u l=5.74u
XDW2 W2 VSS ddnwpsub w=5.55u l=9.05u
XDF2 W2 VSS ddnwpsub w=2.44u l=5.74u
""",
    "letra_preamp_bulk_tied": """
.subckt letra_preamp_bulk_tied IN TAP OUTP OUTM VBP VDDA VSS
XMT CS VBP VDDA VDDA sg13_hv_pmos w=30u l=1u ng=6
XM1 OUTM IN CS VDDA sg13_hv_pmos w=20u l=0.5u ng=4
XM2 OUTP TAP CS VDDA sg13_hv_pmos w=20u l=0.5u ng=4
XRM OUTM VSS VSS rppd w=0.5u l=26u b=0
XRP OUTP VSS VSS rppd w=0.5u l=26u b=0
""",
    "letra_trim_dac": """
.subckt letra_trim_dac SP SM SIGN SIGNB MAG0 MAG1 MAG2 MAG3 MAG4 VBN TRK VSS
XSP SP SIGN TT VSS sg13_hv_nmos w=2u l=0.45u ng=1
XSM SM SIGNB TT VSS sg13_hv_nmos w=2u l=0.45u ng=1
XDP SP SIGNB DT VSS sg13_hv_nmos w=2u l=0.45u ng=1
XDM SM SIGN DT VSS sg13_hv_nmos w=2u l=0.45u ng=1
XCT TT TRK TS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XCD DT TRK TD VSS sg13_hv_nmos w=2u l=0.45u ng=1
XKD TD VSS VSS VSS sg13_hv_nmos w=31u l=2u ng=31
XK0 TS VBN S0 VSS sg13_hv_nmos w=1u l=2u ng=1
XK1 TS VBN S1 VSS sg13_hv_nmos w=2u l=2u ng=2
XK2 TS VBN S2 VSS sg13_hv_nmos w=4u l=2u ng=4
XK3 TS VBN S3 VSS sg13_hv_nmos w=8u l=2u ng=8
XK4 TS VBN S4 VSS sg13_hv_nmos w=16u l=2u ng=16
XB0 S0 MAG0 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XB1 S1 MAG1 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=2
XB2 S2 MAG2 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=4
XB3 S3 MAG3 VSS VSS sg13_hv_nmos w=8u l=0.45u ng=8
XB4 S4 MAG4 VSS VSS sg13_hv_nmos w=16u l=0.45u ng=16
""",
    "letra_bias": """
.subckt letra_bias IBIAS VBP VBN VDDA VDDL VSS
XND IBIAS IBIAS VSS VSS sg13_hv_nmos w=8u l=2u ng=2
XNM VBP IBIAS VSS VSS sg13_hv_nmos w=8u l=2u ng=2
XPD VBP VBP VDDA VDDA sg13_hv_pmos w=10u l=1u ng=2
XPR VBN VBP VDDA VDDA sg13_hv_pmos w=8u l=1u ng=2
XNR VBN VBN RS VSS sg13_hv_nmos w=16u l=2u ng=16
XNS RS VDDL VSS VSS sg13_hv_nmos w=16u l=0.45u ng=16
XCP VBP VDDA cap_cmim w=20u l=20u m=1
XCN VBN VSS cap_cmim w=10u l=10u m=1
XWP VBP VSS cparasitic C=100f
XWN VBN VSS cparasitic C=100f
""",
    "letra_latch": """
.subckt letra_latch INP INM SP SM CLKL CLKLB EQU VBP VDDA VSS
XMT TL VBP VDDA VDDA sg13_hv_pmos w=120u l=1u ng=24
XSA TA CLKL TL VDDA sg13_hv_pmos w=8u l=0.45u ng=2
XSB TB CLKLB TL VDDA sg13_hv_pmos w=8u l=0.45u ng=2
XMA1 SP INM TA VDDA sg13_hv_pmos w=4u l=0.5u ng=1
XMA2 SM INP TA VDDA sg13_hv_pmos w=4u l=0.5u ng=1
XMB1 SP SM TB VDDA sg13_hv_pmos w=16u l=0.45u ng=4
XMB2 SM SP TB VDDA sg13_hv_pmos w=16u l=0.45u ng=4
XRP SP VSS VSS rppd w=1u l=24.5u b=0
XRM SM VSS VSS rppd w=1u l=24.5u b=0
XEI INP EQU INM VSS sg13_hv_nmos w=1u l=0.45u ng=1
XES SP EQU SM VSS sg13_hv_nmos w=4u l=0.45u ng=1
""",
    "letra_slice_output": """
.subckt letra_slice_output SP SM CLKSB Q VDDA VDDL VSS
XPT T CLKSB VDDA VDDA sg13_hv_pmos w=4u l=0.45u ng=1
XPA X SM T VDDA sg13_hv_pmos w=4u l=0.45u ng=1
XPB Y SP T VDDA sg13_hv_pmos w=4u l=0.45u ng=1
XPC SET RST X VDDA sg13_hv_pmos w=2u l=0.45u ng=1
XPD RST SET Y VDDA sg13_hv_pmos w=2u l=0.45u ng=1
XNA SET RST VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XNB RST SET VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XRA SET CLKSB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XRB RST CLKSB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XRX X CLKSB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XRY Y CLKSB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XBR1P RSTN RST VDDA VDDA sg13_hv_pmos w=2u l=0.45u ng=1
XBR1N RSTN RST VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XBR2P RD RSTN VDDA VDDA sg13_hv_pmos w=4u l=0.45u ng=1
XBR2N RD RSTN VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XBS1P SETN SET VDDA VDDA sg13_hv_pmos w=2u l=0.45u ng=1
XBS1N SETN SET VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XBS2P SD SETN VDDA VDDA sg13_hv_pmos w=4u l=0.45u ng=1
XBS2N SD SETN VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XDS QB SD VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XDR QL RD VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XLP1 QL QB VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1
XLN1 QL QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XLP2 QB QL VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1
XLN2 QB QL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XOP Q QB VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1
XON Q QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
""",
    "letra_level_up": """
.subckt letra_level_up IN OUT OUTB VCAS VDDA VDDL VSS
XIP INB IN VDDL VDDL sg13_lv_pmos w=2u l=0.13u ng=1
XIN INB IN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XL1 A1 IN VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2
XC1 OUTB VCAS A1 VSS sg13_hv_nmos w=12u l=0.45u ng=2
XP1 OUTB OUT VDDA VDDA sg13_hv_pmos w=1.5u l=0.45u ng=1
XL2 A2 INB VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2
XC2 OUT VCAS A2 VSS sg13_hv_nmos w=12u l=0.45u ng=2
XP2 OUT OUTB VDDA VDDA sg13_hv_pmos w=1.5u l=0.45u ng=1
""",
    "letra_clock_driver": """
.subckt letra_clock_driver CLK CLKL CLKLB CLKSB EQU TRK VDDA VDDL VSS
XRC1 VDDA VCAS VSS rppd w=0.5u l=90u b=0
XRC2 VCAS VSS VSS rppd w=0.5u l=100u b=0
XCC VCAS VSS cap_cmim w=20u l=20u m=1
XLU CLK L LB VCAS VDDA VDDL VSS letra_level_up
XP1 N1 LB VDDA VDDA sg13_hv_pmos w=4u l=0.45u ng=1
XN1 N1 LB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XP2 N2 N1 VDDA VDDA sg13_hv_pmos w=12u l=0.45u ng=2
XN2 N2 N1 VSS VSS sg13_hv_nmos w=6u l=0.45u ng=1
XP3 CLKL N2 VDDA VDDA sg13_hv_pmos w=48u l=0.45u ng=8
XN3 CLKL N2 VSS VSS sg13_hv_nmos w=24u l=0.45u ng=4
XP4 M1 LB VDDA VDDA sg13_hv_pmos w=8u l=0.45u ng=2
XN4 M1 LB VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XP5 CLKLB M1 VDDA VDDA sg13_hv_pmos w=32u l=0.45u ng=4
XN5 CLKLB M1 VSS VSS sg13_hv_nmos w=16u l=0.45u ng=2
XP7 TRK CLKL VDDA VDDA sg13_hv_pmos w=12u l=0.45u ng=2
XN7 TRK CLKL VSS VSS sg13_hv_nmos w=6u l=0.45u ng=1
XP14 S1 M1 VDDA VDDA sg13_hv_pmos w=2u l=0.45u ng=1
XN14 S1 M1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XP15 S2 S1 VDDA VDDA sg13_hv_pmos w=6u l=0.45u ng=1
XN15 S2 S1 VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1
XP16 CLKSB S2 VDDA VDDA sg13_hv_pmos w=16u l=0.45u ng=2
XN16 CLKSB S2 VSS VSS sg13_hv_nmos w=8u l=0.45u ng=1
XP8 D1 N2 VDDA VDDA sg13_hv_pmos w=2u l=0.45u ng=1
XN8 D1 N2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XRD D1 D2 VSS rppd w=0.5u l=20u b=0
XCD D2 VSS cap_cmim w=4u l=4u m=1
XP9 D3 D2 VDDA VDDA sg13_hv_pmos w=1u l=0.45u ng=1
XN9 D3 D2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XP10 D4 D3 VDDA VDDA sg13_hv_pmos w=1u l=0.45u ng=1
XN10 D4 D3 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XP11 E0 N2 VDDA VDDA sg13_hv_pmos w=2u l=0.45u ng=1
XP12 E0 D4 VDDA VDDA sg13_hv_pmos w=2u l=0.45u ng=1
XN11 E0 N2 E1 VSS sg13_hv_nmos w=2u l=0.45u ng=1
XN12 E1 D4 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XP13 EQU E0 VDDA VDDA sg13_hv_pmos w=12u l=0.45u ng=2
XN13 EQU E0 VSS VSS sg13_hv_nmos w=6u l=0.45u ng=1
XCL CLKL VSS cparasitic C=60f
XCB CLKLB VSS cparasitic C=60f
XCS CLKSB VSS cparasitic C=60f
XCE EQU VSS cparasitic C=60f
XCT TRK VSS cparasitic C=60f
""",
}

TAPS = ["VREFN"] + [f"TAP{k}" for k in range(1, 16)] + ["VREFP"]
DRAWN["letra_ladder"] = "\n".join(
    [".subckt letra_ladder VREFP VREFN " + " ".join(TAPS[1:-1]) + " VSS"]
    + [f"XR{k} {TAPS[k]} {TAPS[k - 1]} VSS rppd w=10u l=2.13u b=0" for k in range(1, 17)]
    + [f"XC{k} TAP{k} VSS cparasitic C=6f" for k in range(1, 16)])


def subcircuit(text):
    lines = [line.strip() for line in text.replace("\n+", " ").splitlines()]
    lines = [line for line in lines if line and not line.startswith("*")]
    start = next(index for index, line in enumerate(lines) if line.lower().startswith(".subckt "))
    end = next((index for index, line in enumerate(lines) if line.lower() == ".ends"), len(lines))
    head = lines[start].split()
    devices = {}
    for line in lines[start + 1:end]:
        words = line.split()
        values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        if values.get("m") == "1":
            del values["m"]
        assert words[0] not in devices, f"{words[0]} appears twice"
        devices[words[0]] = ([word for word in words[1:] if "=" not in word], values)
    return head[1], head[2:], devices


def built(cell):
    path = ROOT / "build/spice" / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make netlists")
    return path.read_text()


@pytest.mark.parametrize("cell", CELLS)
def test_built_netlist_defines_its_cell(cell):
    name, ports, _ = subcircuit(built(cell))
    assert name == cell
    assert ports


@pytest.mark.parametrize("cell", sorted(DRAWN))
def test_schematic_is_wired_as_listed(cell):
    assert subcircuit(built(cell)) == subcircuit(DRAWN[cell])


def test_every_drawn_device_has_its_reason_beside_it():
    for cell in DRAWN:
        text = (ROOT / "xschem" / f"{cell}.sch").read_text()
        notes = [(float(x), float(y)) for x, y in re.findall(r"^T \{[^}]*\} (\S+) (\S+) ", text, re.M)]
        devices = re.findall(r"^C \{(?:sg13g2_pr/\S+|ddnwpsub\.sym|letra_\w+\.sym)\} (\S+) (\S+) \d \d \{name=(\w+)", text, re.M)
        assert len(devices) == len(subcircuit(DRAWN[cell])[2]), cell
        for x, y, name in devices:
            nearest = min(math.dist((float(x), float(y)), note) for note in notes)
            assert nearest < 250, f"{cell}: no text beside {name}"


def test_ladder_equals_a_fresh_typing_out(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "xschem/typeout_ladder.py"), str(tmp_path)], check=True)
    assert (tmp_path / "letra_ladder.sch").read_text() == (ROOT / "xschem/letra_ladder.sch").read_text()


def test_levels_equal_a_fresh_typing_out(tmp_path):
    copy = tmp_path / "root"
    for folder in ("tools", "spice"):
        (copy / folder).mkdir(parents=True)
    (copy / "tools/typeout_netlists.py").write_text((ROOT / "tools/typeout_netlists.py").read_text())
    subprocess.run([sys.executable, str(copy / "tools/typeout_netlists.py")], check=True)
    for path in ("spice/letra_array.spice", "spice/letra_flash.spice"):
        assert (copy / path).read_text() == (ROOT / path).read_text(), path


def test_no_letra_instance_carries_a_multiplier():
    for path in sorted((ROOT / "spice").glob("*.spice")):
        for line in path.read_text().replace("\n+", " ").splitlines():
            words = line.split(";")[0].split()
            if len(words) > 1 and words[0][0] in "xX" and any(word.startswith("letra_") for word in words[1:]):
                assert not any(word.lower().startswith("m=") for word in words), f"{path.name}: {words[0]}"

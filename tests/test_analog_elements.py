from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# independent and controlled sources, switches, behavioural and XSPICE elements
FORBIDDEN = {"v": "voltage source", "i": "current source", "e": "VCVS", "f": "CCCS", "g": "VCCS",
             "h": "CCVS", "b": "behavioural source", "s": "switch", "w": "current switch",
             "a": "XSPICE element"}


class NetlistError(Exception):
    pass


def subcircuit_elements(text, name="netlist"):
    """(subcircuit, line number, line) of every element line inside .subckt ... .ends."""
    elements = []
    open_subcircuits = []
    subcircuits = 0
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith(("*", "+")):
            continue
        if not line.startswith("."):
            if open_subcircuits:
                elements.append((open_subcircuits[-1], number, line))
            continue
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if len(fields) < 2:
                raise NetlistError(f"{name}:{number}: .subckt without a name")
            open_subcircuits.append(fields[1].lower())
            subcircuits += 1
        elif keyword == ".ends":
            if not open_subcircuits:
                raise NetlistError(f"{name}:{number}: .ends outside a subcircuit")
            closed = open_subcircuits.pop()
            if len(fields) > 1 and fields[1].lower() != closed:
                raise NetlistError(f"{name}:{number}: .ends {fields[1]} closes .subckt {closed}")
        elif keyword in (".include", ".inc", ".lib") and open_subcircuits:
            # an included file's elements cannot be seen from here
            raise NetlistError(f"{name}:{number}: {keyword} inside .subckt {open_subcircuits[-1]}")
    if open_subcircuits:
        raise NetlistError(f"{name}: .subckt {open_subcircuits[-1]} has no .ends")
    if not subcircuits:
        raise NetlistError(f"{name}: no .subckt")
    return elements


def forbidden_elements(text, name="netlist"):
    return [f"{name}:{number}: {FORBIDDEN[line[0].lower()]} in {subcircuit}: {line}"
            for subcircuit, number, line in subcircuit_elements(text, name)
            if line[0].lower() in FORBIDDEN]


def read_netlist(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path}: {error}") from error


# analog subcircuits
def test_no_analog_subcircuit_holds_a_source_switch_or_behavioural_element():
    paths = sorted((ROOT / "spice").glob("*.sp"))
    assert ROOT / "spice" / "gincolt_analog.sp" in paths
    found = []
    for path in paths:
        found += forbidden_elements(read_netlist(path), path.relative_to(ROOT))
    assert not found, "\n".join(found)


# the parser on small netlists
CLEAN = """* vsense and isense here are words of a comment
.subckt block vdd vss in out
xm1 out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ vth0=0 ib=1
r1 out mid 1k
C1 mid vss 10f
l1 a b 1n
k1 l1 l2 0.5
.model swmod sw vt=0.9
.ic v(out)=0
.ends block
vsupply vdd 0 1.8
"""

FORBIDDEN_LINES = ["vsense a b 0", "ibias a b 1u", "eamp a b c d 10", "fcopy a b vsense 1",
                   "gm a b c d 1m", "hsense a b vsense 1k", "bsource a b v = v(c)",
                   "sgate a b c d swmod", "wgate a b vsense cswmod", "agate [a] [b] gate"]


def test_a_clean_subcircuit_passes():
    assert subcircuit_elements(CLEAN)[0] == ("block", 3, "xm1 out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15")
    assert len(subcircuit_elements(CLEAN)) == 5
    assert forbidden_elements(CLEAN) == []


@pytest.mark.parametrize("case", [str.lower, str.upper])
@pytest.mark.parametrize("element", FORBIDDEN_LINES)
def test_each_forbidden_element_fails(element, case):
    line = case(element)
    text = CLEAN.replace("r1 out mid 1k", line)
    found = forbidden_elements(text, "block.sp")
    assert len(found) == 1
    assert found[0].startswith("block.sp:5: ") and found[0].endswith(f" in block: {line}")


def test_a_forbidden_element_in_a_nested_subcircuit_fails():
    text = CLEAN.replace("r1 out mid 1k", ".subckt inner a b\nvinner a b 0\n.ends inner")
    assert forbidden_elements(text) == ["netlist:6: voltage source in inner: vinner a b 0"]


@pytest.mark.parametrize("text", [
    "",
    "* no subcircuit\nvsupply vdd 0 1.8\n",
    ".subckt block a b\nr1 a b 1k\n",
    "r1 a b 1k\n.ends block\n",
    ".subckt block a b\nr1 a b 1k\n.ends other\n",
    ".subckt\nr1 a b 1k\n.ends\n",
    ".subckt block a b\n.include hidden.sp\n.ends block\n",
])
def test_a_garbled_netlist_fails(text):
    with pytest.raises(NetlistError):
        subcircuit_elements(text)


def test_an_unreadable_netlist_fails(tmp_path):
    with pytest.raises(NetlistError):
        read_netlist(tmp_path / "missing.sp")
    binary = tmp_path / "binary.sp"
    binary.write_bytes(b".subckt block a b\n\xff\xfe\n.ends block\n")
    with pytest.raises(NetlistError):
        read_netlist(binary)

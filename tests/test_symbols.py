# Symbol check tests

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
from check_symbols import SymbolError, instance_pins, subckt_ports, symbol_pins  # noqa: E402

NETLIST = """* block
.subckt other a b
.ends other
.SUBCKT block gate src drain
+ vdd vss l=1n
* a comment inside
R1 gate src 1k
.ends block
"""

SYMBOL = """v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
B 5 -2.5 -2.5 2.5 2.5 {name=in dir=in}
B 5 17.5 -2.5 22.5 2.5 {name=out dir=out propag=0}
"""


def test_subckt_ports_with_continuation_and_parameters():
    assert subckt_ports(NETLIST, "block") == ["gate", "src", "drain", "vdd", "vss"]
    assert subckt_ports(NETLIST, "other") == ["a", "b"]


def test_subckt_missing():
    with pytest.raises(SymbolError, match="no .subckt"):
        subckt_ports(NETLIST, "lna")


def test_symbol_pins_in_file_order():
    assert symbol_pins(SYMBOL) == [("in", "in", 0.0, 0.0), ("out", "out", 20.0, 0.0)]


def test_symbol_pin_without_direction():
    with pytest.raises(SymbolError, match="direction"):
        symbol_pins(SYMBOL.replace(" dir=in", ""))


def test_symbol_not_a_subcircuit():
    with pytest.raises(SymbolError, match="subcircuit"):
        symbol_pins(SYMBOL.replace("type=subcircuit", "type=primitive"))


def test_instance_pins_with_continuation():
    text = "** sch_path: x.sch\n**.subckt x a b\nx1 a\n+ b block\n**.ends\n.end\n"
    assert instance_pins(text, "block") == ["a", "b"]


def test_instance_of_another_cell():
    with pytest.raises(SymbolError, match="not block"):
        instance_pins("x1 a b other\n.end\n", "block")


def test_instance_missing_or_repeated():
    with pytest.raises(SymbolError, match="0 lines"):
        instance_pins("** nothing\n.end\n", "block")
    with pytest.raises(SymbolError, match="2 lines"):
        instance_pins("x1 a b block\nx1 a b block\n", "block")

"""The RTL sets no initial value, so the reset test passes only through the reset itself."""

import re
from pathlib import Path

import pytest

RTL = Path(__file__).resolve().parent.parent / "rtl"

VARIABLE_TYPES = {"logic", "reg", "bit", "byte", "shortint", "int", "longint", "integer", "time",
                  "real", "shortreal", "realtime"}
DIRECTIONS = {"input", "output", "inout", "ref", "var", "static", "automatic", "const"}


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    return re.sub(r"//[^\n]*", "", text)


def without_brackets(text):
    """The text with every (), [] and {} group blanked, innermost first."""
    previous = None
    while previous != text:
        previous = text
        text = re.sub(r"\([^()]*\)|\[[^\[\]]*\]|\{[^{}]*\}", " ", text)
    return text


def declarations(code):
    """Statements and port declarations of the source, with bracketed groups blanked."""
    parts = []
    for header in re.finditer(r"\bmodule\s+\w+\s*(?:#\s*\((?:[^()]|\([^()]*\))*\)\s*)?\((.*?)\)\s*;",
                              code, re.DOTALL):
        parts += without_brackets(header.group(1)).split(",")
    parts += re.split(r"[;,]", without_brackets(code))
    return parts


def initial_values(text):
    """Each `initial` block and each variable declaration with an initialiser in the source."""
    found = []
    code = strip_comments(text)
    if re.search(r"\binitial\b", code):
        found.append("initial block")

    for statement in declarations(code):
        words = statement.split()
        while words and words[0] in {"begin", "end", "endmodule"} | DIRECTIONS:
            words = words[1:]
        if len(words) > 1 and words[0] == "module":
            words = words[2:]
        if words and words[0] in VARIABLE_TYPES and "=" in statement.replace("==", ""):
            found.append(" ".join(statement.split()))
    return found


def test_rtl_has_no_initial_value():
    sources = sorted(RTL.glob("*.sv")) + sorted(RTL.glob("*.v"))
    assert sources, "no RTL under rtl/"
    for source in sources:
        assert initial_values(source.read_text()) == [], source.name


@pytest.mark.parametrize("text", [
    "module m (input logic clk);\n  initial begin\n    x = 0;\n  end\nendmodule\n",
    "module m (input logic clk);\n  logic hold = 1'b0;\nendmodule\n",
    "module m (input logic clk, output logic q = 1'b1);\nendmodule\n",
    "module m;\n  logic [1:0] count = '0, other;\nendmodule\n",
    "module m;\n  int unsigned cycles = 4;\nendmodule\n",
    "module m;\n  reg flag = 1;\nendmodule\n",
])
def test_initial_values_are_found(text):
    assert initial_values(text)


@pytest.mark.parametrize("text", [
    "module m;\n  localparam int Periods = 4;\n  parameter int Width = 2;\nendmodule\n",
    "module m;\n  logic a;\n  assign a = b & c;\n  wire d = a;\nendmodule\n",
    "module m;\n  // an initial value here would hide a missing reset\n  logic a;\nendmodule\n",
    "module m;\n  always_ff @(negedge clk) if (count == 2'(Periods - 1)) hold <= 1'b1;\nendmodule\n",
    "module m;\n  logic start;\n  assign start = enable && !sel[1];\nendmodule\n",
])
def test_clean_sources_pass(text):
    assert initial_values(text) == []

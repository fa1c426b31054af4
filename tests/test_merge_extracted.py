import os
import subprocess
import sys

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "layout", "merge_extracted.py")

NETLIST = """* cell, extracted by Magic
.subckt cell a b g vdd vss
X0 a g b vss sg13_lv_nmos ad=0.5p pd=3u as=0.3p ps=2u w=1u l=0.5u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=0.5p pd=3u as=0.3p ps=2u w=1u l=0.5u pre_layout=0
X2 a n1 vss rppd l=10u w=0.5u b=0
X3 n1 n2 vss rppd l=10u w=0.5u b=0
X4 n2 g vss rppd l=5u w=0.5u b=0
Cw0 n1 vss 2f
Cw1 n2 vss 4f
Cw2 a island 3f
Cw3 island b 6f
Cw4 a b 1f
Cw5 a b 1f
Rfloat0 island 0 1e15
.ends cell
"""


def run(tmp_path, text):
    source = tmp_path / "in.spice"
    source.write_text(text)
    target = tmp_path / "out.spice"
    result = subprocess.run([sys.executable, SCRIPT, str(source), str(target)], capture_output=True, text=True)
    return result, target


def lines(target):
    return [line.split() for line in target.read_text().splitlines() if line and not line.startswith("*")]


def test_fingers_resistors_and_islands(tmp_path):
    result, target = run(tmp_path, NETLIST)
    assert result.returncode == 0, result.stderr
    out = lines(target)
    mos = [words for words in out if "sg13_lv_nmos" in words]
    assert len(mos) == 1
    params = dict(word.split("=") for word in mos[0] if "=" in word)
    assert float(params["w"]) == 2e-6 and params["ng"] == "2"
    # the second finger runs the other way, so its drain area counts as source area
    assert abs(float(params["as"]) - 0.8e-12) < 1e-18 and abs(float(params["ad"]) - 0.8e-12) < 1e-18
    rppd = [words for words in out if "rppd" in words]
    assert len(rppd) == 1 and {rppd[0][1], rppd[0][2]} == {"a", "g"}
    assert float(rppd[0][-2].split("=")[1]) == 25e-6
    caps = {frozenset(words[1:3]): float(words[3]) for words in out if words[0].startswith("Cw")}
    # 1 fF and 1 fF in parallel, and the island's 3 fF and 6 fF in series
    assert abs(caps[frozenset(("a", "b"))] - 4e-15) < 1e-20
    assert abs(caps[frozenset(("a", "vss"))] - 2e-15) < 1e-20
    assert abs(caps[frozenset(("g", "vss"))] - 4e-15) < 1e-20
    assert not any("island" in words for words in out)


def test_missing_or_garbled_input_fails(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none.spice"), str(tmp_path / "o.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    result, _ = run(tmp_path, "X0 a b c\n")
    assert result.returncode != 0
    result, _ = run(tmp_path, NETLIST.replace("w=1u l=0.5u", "w=1q l=0.5u", 1))
    assert result.returncode != 0

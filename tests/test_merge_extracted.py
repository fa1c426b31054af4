import os
import subprocess
import sys

import klayout.db as db

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "layout", "merge_extracted.py")

NETLIST = """* cell, extracted by Magic
.subckt cell a b g vdd vss gp tail
X0 a g b vss sg13_lv_nmos ad=0.5p pd=3u as=0.3p ps=2u w=1u l=0.5u pre_layout=0
X5 a gp tail tail sg13_lv_pmos ad=0.5p pd=3u as=0.3p ps=2u w=1u l=0.5u pre_layout=0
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


def well(path, label="gp", at=(5.0, 2.0)):
    """An n-well of 10 x 20 um with a notch of 2 x 2 um, and the label inside it."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("cell")
    nwell = layout.layer(31, 0)
    top.shapes(nwell).insert(db.DBox(0, 0, 10, 20))
    top.shapes(nwell).insert(db.DBox(10, 0, 12, 2))
    top.shapes(nwell).insert(db.DBox(30, 0, 40, 40))
    if label:
        top.shapes(layout.layer(10, 25)).insert(db.DText(label, *at))
    layout.write(str(path))
    return path


# a kit whose well diode has 2 aF/um^2, 5 aF/um of sidewall and a diode without capacitance
DIODES = """* diodes
.subckt ddnwpsub NWell bn
.params
+mf=1
dbottom bn NWell dbottom_mod area=mf*abus pj=0
dside bn NWell dside_mod area=1e-10 pj=mf*pbs
dleak bn NWell dleak_mod area=mf*abus pj=0
.model dbottom_mod d tnom=27 level=1
+cj=2e-18
.model dside_mod d tnom=27 level=1
+cjsw='(5-3*xds)*1e-18'
*+cjsw=9e-18
.model dleak_mod d is=1e-20
.ends ddnwpsub
"""


def kit(tmp_path, text=DIODES):
    models = tmp_path / "kit" / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True, exist_ok=True)
    if text is not None:
        (models / "diodes.lib").write_text(text)
    return dict(os.environ, PDK_ROOT=str(tmp_path / "kit"))


def run(tmp_path, text, gds="default", env=None):
    source = tmp_path / "in.spice"
    source.write_text(text)
    target = tmp_path / "out.spice"
    if gds == "default":
        gds = well(tmp_path / "cell.gds")
    extra = [str(gds)] if gds else []
    result = subprocess.run([sys.executable, SCRIPT, str(source), str(target)] + extra, capture_output=True, text=True,
                            env=env or kit(tmp_path))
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
    assert len([words for words in out if "sg13_lv_pmos" in words]) == 1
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


def test_well_junction_from_the_drawn_well(tmp_path):
    result, target = run(tmp_path, NETLIST)
    assert result.returncode == 0, result.stderr
    out = lines(target)
    junctions = [words for words in out if words[0].startswith("Cnwell")]
    assert len(junctions) == 1
    # from the pair's bulk to the NMOS bulk, the well under the label only (204 um^2, 64 um):
    # 2 aF/um^2 * 204 + 5 aF/um * 64
    assert junctions[0][1:3] == ["tail", "vss"]
    assert abs(float(junctions[0][3]) - 728e-18) < 1e-21
    header = target.read_text().split(".subckt")[0]
    assert "ddnwpsub" in header and "204.0 um^2" in header and "64.0 um" in header


def test_default_layout_next_to_the_extraction(tmp_path):
    (tmp_path / "extracted").mkdir()
    (tmp_path / "gds").mkdir()
    well(tmp_path / "gds" / "cell.gds")
    source = tmp_path / "extracted" / "cell.spice"
    source.write_text(NETLIST)
    target = tmp_path / "extracted" / "merged.spice"
    result = subprocess.run([sys.executable, SCRIPT, str(source), str(target)], capture_output=True, text=True,
                            env=kit(tmp_path))
    assert result.returncode == 0, result.stderr
    assert "Cnwell_tail tail vss 7.28e-16" in target.read_text()


def test_missing_well_or_label_fails(tmp_path):
    result, _ = run(tmp_path, NETLIST, gds=tmp_path / "none.gds")
    assert result.returncode != 0
    result, _ = run(tmp_path, NETLIST, gds=well(tmp_path / "nolabel.gds", label=None))
    assert result.returncode != 0
    result, _ = run(tmp_path, NETLIST, gds=well(tmp_path / "outside.gds", at=(20.0, 30.0)))
    assert result.returncode != 0
    result, _ = run(tmp_path, NETLIST.replace("X5 a gp tail", "X5 a gn tail"))
    assert result.returncode != 0
    result, _ = run(tmp_path, NETLIST, env=kit(tmp_path / "nokit", text=None))
    assert result.returncode != 0
    result, _ = run(tmp_path, NETLIST, env=kit(tmp_path / "nocap", text=DIODES.replace("cj=2e-18", "is=1e-20").replace("+cjsw='(5-3*xds)*1e-18'", "")))
    assert result.returncode != 0
    result, _ = run(tmp_path, NETLIST, env=kit(tmp_path / "garbled", text=DIODES.replace("cj=2e-18", "cj=__import__('os')")))
    assert result.returncode != 0

#!/usr/bin/env python3
"""Writes benches/switches.sp, the switch on-resistance bench."""
import os

rows = []
out = []
w = out.append
w("* switch on-resistance over each node's range, with the real gate drive (written by benches/gen_switches.py)")
w("")
w(".csparam phase={0.5/fclk}")
w("")
w("* supplies, clock and levels")
w("* clk is high for the on-phase, from a quarter period on, and drives every switch gate at full swing.")
w("vdd vdd 0 {vdd}")
w("vss vss 0 0")
w("vclk clk_src 0 pulse({vdd} 0 {0.25/fclk} 1n 1n {0.5/fclk-1n} {1/fclk})")
w("xdrv_n1 clk clk_src vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u")
w("xdrv_p1 clk clk_src vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u")
w("xdrv_n2 clkb clk vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u")
w("xdrv_p2 clkb clk vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u")
w("vrefp refp 0 0.85")
w("vrefn refn 0 0.25")
w("vqhi qhi 0 {vdd}")
w("vqlo qlo 0 0")
w("")

def probe(lo, hi, n):
    return [round(lo + (hi - lo) * k / (n - 1), 3) for k in range(n)]

def sweep(name, title, levels, instance, need):
    """One switch a level, its input held at the level and its output 10 mV above."""
    w("* " + title)
    names = []
    for k, v in enumerate(levels):
        tag = f"{name}_{k}"
        w(instance(tag).rstrip())
        w(f"vi_{tag} {tag}_in 0 {v}")
        w(f"vo_{tag} {tag}_out 0 {v + 0.01:.3f}")
        names.append(tag)
    w("")
    rows.append((name, names, need))

def boot(name, title, levels, params, need):
    sweep(name, title, levels, lambda tag: f"x{tag} vdd vss clk clkb {tag}_in {tag}_out bootstrap {params}", need)

def mos(name, title, kind, levels, size, need, gate):
    body = "vss" if kind == "nmos" else "vdd"
    sweep(name, title, levels, lambda tag: f"x{tag} {tag}_out {gate} {tag}_in {body} sg13_lv_{kind} {size}", need)

def tg(name, title, levels, nsize, psize, need):
    sweep(name, title, levels, lambda tag: f"x{tag}n {tag}_out clk {tag}_in vss sg13_lv_nmos {nsize}\n"
          f"x{tag}p {tag}_out clkb {tag}_in vdd sg13_lv_pmos {psize}", need)

need8 = 3.0   # kOhm, 8 pF in a tenth of a phase
need05 = 48.0
need01 = 240.0
needres = 2000.0
needstatic = 5.0
needchopin = 0.3   # thermal noise under a third of OTA1's input pair
needchopout = 2.0  # first-stage output pole ten times the loop crossing
boot("boot1", "INT1 input bootstrap", probe(0.25, 0.85, 7), "", need8)
boot("boot2", "INT2 input bootstrap", probe(0.17, 0.93, 9), "w=2u cw=10u", need05)
boot("bootres", "resonator bootstraps, y2 and the left-plate short", probe(0.17, 0.93, 9), "w=2u cw=10u", needres)
boot("bootrst", "reset short bootstrap", probe(0.2, 0.9, 8), "w=4u cw=12u", needstatic)
plate1 = "w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u"
plate2 = "w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u"
sumrst = "w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"
mos("plate1", "INT1 plate switches, vcmx and summing node", "nmos", [0.1, 0.2, 0.3], plate1, need8, "clk")
mos("plate2", "INT2 plate switches", "nmos", [0.1, 0.2, 0.3], plate2, need05, "clk")
mos("plater", "resonator plate switches", "nmos", [0.1, 0.2, 0.3], "w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u", needres, "clk")
mos("sumrst", "summing-node reset", "nmos", [0.1, 0.2, 0.3], sumrst, needstatic, "clk")
clamp = "w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u"
mos("clamp", "first-stage reset clamp", "nmos", probe(0.2, 0.5, 4), clamp, needstatic, "clk")
chopin = "w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u"
mos("chopin", "OTA1 input chopper at the summing nodes", "nmos", [0.1, 0.2, 0.3], chopin, needchopin, "clk")
chopout = "w=12u l=1u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u"
mos("chopout", "OTA1 output chopper at the first-stage outputs", "nmos", probe(0.2, 0.5, 4), chopout, needchopout, "clk")
refresh = "w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"
mos("cmlevel", "CMFB refresh to vb and cmc", "nmos", probe(0.25, 0.5, 6), refresh, need01, "clk")
mos("cmvocm", "CMFB refresh to vocm", "nmos", [0.55], refresh, need01, "clk")
tg("cmout", "CMFB refresh to the outputs", probe(0.17, 0.93, 9),
   "w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u",
   "w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u", need01)

w("* DACs, both codes")
dac_rows = {"dacp1": [], "dacn1": [], "dacp2": [], "dacn2": []}
for idx, params in (("1", ""), ("2", "wp=4u wn=2u")):
    for code, q, qb in (("hi", "qhi", "qlo"), ("lo", "qlo", "qhi")):
        tag = f"dac{idx}_{code}"
        w(f"x{tag} vdd vss {q} {qb} clk clkb refp refn {tag}_lp {tag}_ln dac {params}".rstrip())
        plev, nlev = ("lp", "ln") if code == "hi" else ("ln", "lp")
        w(f"vo_{tag}_{plev} {tag}_{plev} 0 0.84")
        w(f"vo_{tag}_{nlev} {tag}_{nlev} 0 0.26")
        dac_rows["dacp" + idx].append(f"{tag}_{plev}")
        dac_rows["dacn" + idx].append(f"{tag}_{nlev}")
w("")
for name in ("dacp1", "dacn1", "dacp2", "dacn2"):
    rows.append((name, dac_rows[name], need8 if name.endswith("1") else need05))

w("* Every switch has 10 mV across it. The need is a tenth of a 240 ns phase over its capacitor")
w("* (3 kOhm for 8 pF, 48 kOhm for 0.5 pF, 240 kOhm for the 0.1 pF CMFB refresh capacitor, 2 MOhm")
w("* for the 12 fF resonator capacitor), 5 kOhm for a static switch, 0.3 kOhm for OTA1's input")
w("* chopper, whose thermal noise adds to the pair's, and 2 kOhm for its output chopper, which")
w("* sets a pole with the first-stage output's capacitance.")
w(".control")
w("* stop late in the second on-phase, after one recharge of the boost capacitors")
w("let t_stop = 3.5 * phase - 10e-9")
w("tran 0.2n $&t_stop")
w("let last = length(time) - 1")
w("let margin_min = 1e6")
for name, tags, need in rows:
    w("")
    w("let ron_max = 0")
    w(f"foreach tag {' '.join(tags)}")
    w("  let ron = 1e-5 / abs(i(vo_$tag)[last])")
    w("  if ron > ron_max")
    w("    let ron_max = ron")
    w("  end")
    w("end")
    w(f"let margin = {need} / ron_max")
    w(f"echo \"ron_{name}_kohm = $&ron_max\"")
    w(f"echo \"margin_{name} = $&margin\"")
    w("if margin < margin_min")
    w("  let margin_min = margin")
    w("end")
w("")
w("echo \"margin_min = $&margin_min\"")
w(".endc")
w("")
w(".end")
open(os.path.join(os.path.dirname(os.path.abspath(__file__)), "switches.sp"), "w").write("\n".join(out) + "\n")

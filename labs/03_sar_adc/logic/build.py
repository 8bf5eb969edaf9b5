"""Build the SAR logic views from sar_logic.v (staff tool; its outputs are committed).

    python labs/03_sar_adc/logic/build.py

1. Yosys (synth.ys) maps sar_logic.v to sky130_fd_sc_hd cells with the kit's typical
   Liberty file and writes the mapped design as JSON (build/03_sar_adc/logic/).
2. ``sar_logic.spice``: the same cells as a SPICE subcircuit of kit standard-cell instances
   (transistor level: a bench includes the kit's sky130_fd_sc_hd.spice beside it), with the
   power pins VPWR/VPB on dvdd and VGND/VNB on dvss.
3. ``sar_logic_xspice.spice``: the same cell netlist as XSPICE digital models (one d_lut per
   combinational cell, its truth table evaluated from the cell's Liberty function; d_dff for
   the flip-flops), behind adc/dac bridges, with the same pins. The benches show that both
   views give the same codes on the same inputs before the XSPICE view is used for anything.

Both files name every cell instance after the Yosys cell, so a line of one can be found in
the other.
"""

from __future__ import annotations

import itertools
import json
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path.insert(0, str(ROOT))

from anabist import BUILD, pdk  # noqa: E402

TOP = "sar_logic"
# subcircuit pins, in this order, for both views: inputs, outputs, supplies
INPUTS = ["clk", "rstn", "cmp"]
OUTPUTS = ["smp"] + [f"c{k}" for k in range(8)] + ["eoc"]
SUPPLIES = ["dvdd", "dvss"]
POWER = {"VPWR": "dvdd", "VPB": "dvdd", "VGND": "dvss", "VNB": "dvss"}

# XSPICE timing: typical sky130_fd_sc_hd figures at 1.8 V with a light load (Liberty tt)
GATE_DELAY = 80e-12
FF_DELAY = 300e-12
VTH_IN = ("{vdd/2}", "{vdd/2}")  # adc_bridge: one threshold at half the supply (no unknown state)
EDGE = 100e-12               # dac_bridge rise and fall time


def liberty_path() -> Path:
    return pdk.pdk_root() / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"


def cells_spice_path() -> Path:
    return pdk.pdk_root() / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


# ---------------------------------------------------------------- Yosys
def synthesize(work: Path) -> dict:
    work.mkdir(parents=True, exist_ok=True)
    js = work / "sar_logic.json"
    script = (HERE / "synth.ys").read_text().replace("{LIB}", str(liberty_path())).replace("{JSON}", str(js)) \
        .replace("{VERILOG}", str(work / "sar_logic_mapped.v"))   # the same cells as Verilog, for place and route
    (work / "synth.ys").write_text(script)
    p = subprocess.run(["yosys", "-q", "-l", str(work / "yosys.log"), "-s", str(work / "synth.ys")],
                       cwd=HERE, capture_output=True, text=True)
    if p.returncode:
        raise SystemExit(f"yosys failed:\n{p.stdout}{p.stderr}")
    return json.loads(js.read_text())["modules"][TOP]


# ---------------------------------------------------------------- the kit's files
def spice_pins() -> dict[str, list[str]]:
    """Pin order of every sky130_fd_sc_hd subcircuit."""
    pins = {}
    for m in re.finditer(r"^\.subckt\s+(sky130_fd_sc_hd__\S+)\s+(.*)$", cells_spice_path().read_text(), re.M | re.I):
        pins[m.group(1)] = m.group(2).split()
    return pins


def liberty_functions(names: set[str]) -> dict[str, dict]:
    """For each named cell: its input pins (in Liberty order), and output pin -> function."""
    text = liberty_path().read_text()
    out = {}
    for name in names:
        m = re.search(rf'^\s*cell \("{re.escape(name)}"\)', text, re.M)
        if not m:
            raise SystemExit(f"{name} not in {liberty_path().name}")
        depth, i = 0, text.index("{", m.end())
        start = i
        while True:
            if text[i] == "{":
                depth += 1
            elif text[i] == "}":
                depth -= 1
                if depth == 0:
                    break
            i += 1
        body = text[start:i]
        ins, outs = [], {}
        for pm in re.finditer(r'^\s*pin \("(\w+)"\)\s*\{', body, re.M):
            seg = body[pm.end(): pm.end() + 4000]
            seg = seg[:re.search(r'^\s*pin \("', seg, re.M).start()] if re.search(r'^\s*pin \("', seg, re.M) else seg
            d = re.search(r'direction\s*:\s*"(\w+)"', seg).group(1)
            if d == "input":
                ins.append(pm.group(1))
            elif d == "output":
                f = re.search(r'\bfunction\s*:\s*"([^"]*)"', seg)
                outs[pm.group(1)] = f.group(1) if f else None
        out[name] = dict(inputs=ins, outputs=outs)
    return out


def evaluate(func: str, values: dict[str, int]) -> int:
    """A Liberty boolean function (! & | ^ and parentheses) at one input assignment."""
    expr = func.replace("!", " not ").replace("&", " and ").replace("|", " or ").replace("+", " or ")
    expr = expr.replace("^", " != ")
    return int(bool(eval(expr, {"__builtins__": {}}, dict(values))))  # noqa: S307 - kit Liberty text


def truth_table(func: str, inputs: list[str]) -> str:
    """d_lut table_values: entry i is the output when input j carries bit j of i."""
    out = []
    for i in range(2 ** len(inputs)):
        out.append(str(evaluate(func, {p: (i >> j) & 1 for j, p in enumerate(inputs)})))
    return "".join(out)


# ---------------------------------------------------------------- nets
def net_names(mod: dict) -> dict[int, str]:
    """Yosys bit number -> SPICE node name: ports by pin name (c[3] -> c3), the rest n<bit>."""
    names: dict[int, str] = {}
    for port, p in mod["ports"].items():
        for k, bit in enumerate(p["bits"]):
            names[bit] = port if len(p["bits"]) == 1 else f"{port}{k}"
    for name, nn in mod["netnames"].items():
        if nn.get("hide_name"):
            continue
        for k, bit in enumerate(nn["bits"]):
            if isinstance(bit, int) and bit not in names:
                names[bit] = re.sub(r"\W", "_", name) + (str(k) if len(nn["bits"]) > 1 else "")
    return names


def node(bit, names: dict[int, str]) -> str:
    if bit in ("0", "1"):
        raise SystemExit("constant driver left in the mapped netlist: hilomap should have removed it")
    return names.get(bit, f"n{bit}")


def instances(mod: dict) -> list[tuple[str, str, dict]]:
    """(instance name, cell type, {pin: node}) sorted by name."""
    names = net_names(mod)
    out = []
    for k, (cname, cell) in enumerate(sorted(mod["cells"].items())):
        inst = f"u{k}"
        conns = {pin: node(bits[0], names) for pin, bits in cell["connections"].items()}
        out.append((inst, cell["type"], conns))
    return out


def check_ports(mod: dict) -> None:
    got = []
    for port, p in mod["ports"].items():
        got += [port] if len(p["bits"]) == 1 else [f"{port}{k}" for k in range(len(p["bits"]))]
    if sorted(got) != sorted(INPUTS + OUTPUTS):
        raise SystemExit(f"ports of {TOP} are {got}, build.py expects {INPUTS + OUTPUTS}")


# ---------------------------------------------------------------- writers
HEADER = """* {what}
* Generated by labs/03_sar_adc/logic/build.py from sar_logic.v (Yosys, synth.ys, Liberty
* sky130_fd_sc_hd__tt_025C_1v80): do not edit. {cells} cells.
"""


def write_spice(mod: dict, path: Path) -> int:
    pins = spice_pins()
    insts = instances(mod)
    lines = [HEADER.format(what="SAR logic: sky130_fd_sc_hd cells at transistor level. A bench includes the kit's\n"
                                "* libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice beside this file.",
                           cells=len(insts)).rstrip(),
             f".subckt {TOP} {' '.join(INPUTS + OUTPUTS + SUPPLIES)}"]
    for inst, typ, conns in insts:
        order = pins[typ]
        nodes = [POWER[p] if p in POWER else conns.get(p, f"{inst}_{p.lower()}_nc") for p in order]
        lines.append(f"X{inst} {' '.join(nodes)} {typ}")
    lines.append(f".ends {TOP}")
    path.write_text("\n".join(lines) + "\n")
    return len(insts)


SEQ = {
    # cell: (data pin, clock pin, set pin or None, reset pin or None, enable pin or None)
    "sky130_fd_sc_hd__dfrtp_1": ("D", "CLK", None, "RESET_B", None),
    "sky130_fd_sc_hd__dfstp_1": ("D", "CLK", "SET_B", None, None),
    "sky130_fd_sc_hd__dfxtp_1": ("D", "CLK", None, None, None),
    "sky130_fd_sc_hd__edfxtp_1": ("D", "CLK", None, None, "DE"),
}


def write_xspice(mod: dict, path: Path) -> int:
    insts = instances(mod)
    types = {t for _, t, _ in insts}
    lib = liberty_functions({t for t in types if t not in SEQ and "conb" not in t})
    lines = [HEADER.format(what="SAR logic: XSPICE digital model of the same cells as sar_logic.spice (d_lut per\n"
                                "* combinational cell from its Liberty function, d_dff per flip-flop), with bridges.",
                           cells=len(insts)).rstrip(),
             f".subckt {TOP} {' '.join(INPUTS + OUTPUTS + SUPPLIES)}",
             "* analog -> digital: the inputs; digital -> analog: the outputs (0 V / vdd of the bench)",
             f"abr_in [ {' '.join(INPUTS)} ] [ {' '.join('g_' + p for p in INPUTS)} ] sar_in",
             f"abr_out [ {' '.join('g_' + p for p in OUTPUTS)} ] [ {' '.join(OUTPUTS)} ] sar_out",
             f".model sar_in adc_bridge in_low={VTH_IN[0]} in_high={VTH_IN[1]}",
             f".model sar_out dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise={EDGE:g} t_fall={EDGE:g}",
             f".model sar_ff d_dff clk_delay={FF_DELAY:g} set_delay={FF_DELAY:g} reset_delay={FF_DELAY:g} "
             f"rise_delay=1e-12 fall_delay=1e-12 ic=0",
             "* the digital nodes are the analog names with g_ in front"]
    models = {}
    for inst, typ, conns in insts:
        g = {p: "g_" + n for p, n in conns.items()}
        if typ in SEQ:
            dp, cp, sp, rp, ep = SEQ[typ]
            data = g[dp]
            if ep:      # enable flip-flop: d = DE ? D : Q, by a 3-input d_lut
                mux = f"lut_{typ.split('__')[1]}_en"
                models[mux] = truth_table("(D&DE) | (Q&!DE)", ["D", "DE", "Q"])
                lines.append(f"a{inst}_en [ {g[dp]} {g[ep]} {g['Q']} ] g_{inst}_d {mux}")
                data = f"g_{inst}_d"
            setn = f"~{g[sp]}" if sp else "null"
            rstn = f"~{g[rp]}" if rp else "null"
            lines.append(f"a{inst} {data} {g[cp]} {setn} {rstn} {g['Q']} g_{inst}_qn sar_ff")
        elif "conb" in typ:
            for p, n in g.items():
                lines.append(f"a{inst}_{p.lower()} {n} sar_{p.lower()}")
            models.setdefault("sar_hi", None)
        else:
            cell = lib[typ]
            if len(cell["outputs"]) != 1:
                raise SystemExit(f"{typ}: build.py models single-output cells only")
            (outpin, func), = cell["outputs"].items()
            model = "lut_" + typ.split("__")[1]
            models[model] = truth_table(func, cell["inputs"])
            lines.append(f"a{inst} [ {' '.join(g[p] for p in cell['inputs'])} ] {g[outpin]} {model}")
    for name, table in sorted(models.items()):
        if table is None:
            lines.append(".model sar_hi d_pullup load=0")
            lines.append(".model sar_lo d_pulldown load=0")
            continue
        lines.append(f'.model {name} d_lut table_values="{table}" rise_delay={GATE_DELAY:g} '
                     f'fall_delay={GATE_DELAY:g} input_load=0')
    lines.append("* the supply pins are not used by the digital model: keep them from floating")
    lines.append(f".ends {TOP}")
    path.write_text("\n".join(lines) + "\n")
    return len(insts)


def main(outdir: Path = HERE) -> tuple[Path, Path]:
    """Synthesize and write both views into outdir (default: this folder, the committed files)."""
    work = BUILD / "03_sar_adc" / "logic"
    mod = synthesize(work)
    check_ports(mod)
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    spice, xspice = outdir / "sar_logic.spice", outdir / "sar_logic_xspice.spice"
    n1 = write_spice(mod, spice)
    n2 = write_xspice(mod, xspice)
    stat = re.search(r"Chip area for module '\\sar_logic': ([0-9.]+)", (work / "yosys.log").read_text())
    print(f"{spice.name}: {n1} cells; {xspice.name}: {n2} cells; cell area {stat.group(1) if stat else '?'} um2")
    return spice, xspice


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else HERE)

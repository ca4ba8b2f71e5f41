#!/usr/bin/env python3
import argparse
import itertools
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import liberty  # noqa: E402

HERE = Path(__file__).resolve().parent
PROJECT = HERE.parent.parent
LIBERTY_DIR = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
SLOW_VIEW = "sky130_fd_sc_hd__ss_n40C_1v28.lib"
CELL_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
DIFFUSION_UM = 0.29     # contacted source or drain length, as in the project's own cells

CORNERS = {
    "view": {"process": "ss", "vdd": 1.28, "temp": -40},    # the slow view's own conditions, a check of the deck
    "macro": {"process": "ss", "vdd": 1.1, "temp": 0},
}


def used_cells(netlist_text):
    return sorted(set(re.findall(r"^\s*(sky130_fd_sc_hd__\w+)\s+\S+\s*\(", netlist_text, re.M)))


def slowest_arc(cells, slew, load):
    ranking = []
    for name, cell in cells.items():
        arcs = liberty.delay_arcs(cell, slew, load)
        if arcs:
            ranking.append((max(arcs), name))
    ranking.sort(reverse=True)
    return ranking


def evaluate(function, values):
    expression = function.replace("!", " not ").replace("&", " and ").replace("|", " or ").replace("^", " != ")
    expression = re.sub(r"\b([A-Za-z_]\w*)\b",
                        lambda match: match.group(1) if match.group(1) in ("not", "and", "or")
                        else str(values[match.group(1)]), expression)
    return bool(eval(expression))


def side_inputs(cell, output, pin):
    """First assignment of the other inputs under which the output follows the pin."""
    function = [p for p in cell.find("pin") if p.name() == output][0].attributes["function"]
    inputs = [p.name() for p in cell.find("pin") if p.attributes.get("direction") == "input"]
    others = [name for name in inputs if name != pin]
    for levels in itertools.product((0, 1), repeat=len(others)):
        values = dict(zip(others, levels))
        if evaluate(function, {**values, pin: 0}) != evaluate(function, {**values, pin: 1}):
            return values
    raise ValueError(f"no assignment sensitises {pin} to {output}")


def cell_netlist(text, cell):
    """The kit's subcircuit of one cell, with junction areas and perimeters added to every device."""
    match = re.search(r"^\.subckt %s (.*?)^\.ends" % re.escape(cell), text, re.M | re.S)
    if not match:
        raise KeyError(f"{cell} has no subcircuit in the kit's netlist")
    lines = []
    for line in (".subckt %s %s.ends" % (cell, match.group(1))).splitlines():
        width = re.search(r"\bw=([\d.e+-]+)u\b", line)
        if line.startswith("X") and width:
            w_um = float(width.group(1)) * 1e-6
            area = w_um * DIFFUSION_UM
            perimeter = 2 * (w_um + DIFFUSION_UM)
            line += f" ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"
        lines.append(line)
    ports = lines[0].split()[2:]
    return "\n".join(lines) + "\n", ports


def run_corner(run_dir, name, corner, cell, ports, pin, output, sides, edges, slew, load, pdk_root):
    vdd = corner["vdd"]
    input_edge, output_edge = edges
    start, stop = (0.0, vdd) if input_edge == "rise" else (vdd, 0.0)
    ramp = slew / 0.6                      # Liberty slews run from 20% to 80%
    supplies = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
    nets = [supplies.get(port, port.lower()) for port in ports]
    side_lines = [f"vside_{name_.lower()} {name_.lower()} 0 {vdd if level else 0}" for name_, level in sides.items()]
    template = (HERE / "celldelay.sp").read_text()
    deck = template.format(
        models=Path(pdk_root, MODELS), process=corner["process"], temp=corner["temp"],
        cell_netlist=run_dir / "cell.spice", vdd=vdd, start=start, stop=stop,
        ramp_end=f"{5 + ramp:.4f}", pin=pin.lower(), side_inputs="\n".join(side_lines),
        ports=" ".join(nets), cell=cell, output=output.lower(), load=f"{load * 1e3:g}f",
        stop_time=60, half=vdd / 2, input_edge=input_edge, output_edge=output_edge)
    deck_path = run_dir / f"{name}.sp"
    deck_path.write_text(deck)
    (run_dir / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=run_dir,
                            capture_output=True, text=True, timeout=300)
    (run_dir / f"{name}.log").write_text(result.stdout + result.stderr)
    return read_delay(result.stdout, result.returncode, name)


def read_delay(output, returncode, name):
    found = re.findall(r"^delay_ns = (\S+)\s*$", output, re.M)
    if returncode != 0 or len(found) != 1:
        raise RuntimeError(f"ngspice run {name} gave no delay (exit {returncode})")
    try:
        delay = float(found[0])
    except ValueError:
        raise RuntimeError(f"ngspice run {name} printed the delay '{found[0]}'") from None
    if not 0 < delay < 50:
        raise RuntimeError(f"ngspice run {name} gave an implausible delay of {delay} ns")
    return delay


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", default=str(PROJECT / "build/calflow/results/sky130hd/calflow/base/1_2_yosys.v"))
    parser.add_argument("--run-dir", default=str(PROJECT / "build/derate"))
    parser.add_argument("--slew", type=float, default=0.5, help="input slew, 20 to 80%%, ns")
    parser.add_argument("--load", type=float, default=0.005, help="output load, pF")
    parser.add_argument("--cell", help="measure this cell of the netlist in place of the slowest")
    args = parser.parse_args()

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("PDK_ROOT is not set")
    run_dir = Path(args.run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)

    # SLOWEST CELL
    names = used_cells(Path(args.netlist).read_text())
    if not names:
        sys.exit("the netlist instantiates no sky130_fd_sc_hd cell")
    cells = liberty.read_cells(Path(pdk_root, LIBERTY_DIR, SLOW_VIEW), names)
    ranking = slowest_arc(cells, args.slew, args.load)
    for (delay, *arc), name in ranking[:5]:
        print(f"# {name} {arc[1]} to {arc[0]} {arc[2]}: {delay:.3f} ns in the slow view")
    if args.cell:
        ranking = [entry for entry in ranking if entry[1] == args.cell]
        if not ranking:
            sys.exit(f"{args.cell} is not in the netlist")
    (view_delay, output, pin, output_edge, kind, sense), cell = ranking[0]
    if kind != "combinational" or sense not in ("positive_unate", "negative_unate"):
        sys.exit(f"the slowest arc of {cell} is {kind} {sense}; the deck drives unate combinational arcs only")
    input_edge = output_edge if sense == "positive_unate" else {"rise": "fall", "fall": "rise"}[output_edge]

    # NGSPICE
    text, ports = cell_netlist(Path(pdk_root, CELL_SPICE).read_text(), cell)
    (run_dir / "cell.spice").write_text(text)
    sides = side_inputs(cells[cell], output, pin)
    delays = {name: run_corner(run_dir, name, corner, cell, ports, pin, output, sides,
                               (input_edge, output_edge), args.slew, args.load, pdk_root)
              for name, corner in CORNERS.items()}

    print(f"cell = {cell} {pin} to {output} {output_edge}, side inputs {sides}")
    print(f"slew_ns = {args.slew}")
    print(f"load_pf = {args.load}")
    print(f"liberty_delay_ns = {view_delay:.4f}")
    print(f"spice_view_delay_ns = {delays['view']:.4f}")
    print(f"spice_macro_delay_ns = {delays['macro']:.4f}")
    print(f"deck_to_view = {delays['view'] / view_delay:.3f}")
    print(f"factor = {delays['macro'] / view_delay:.3f}")


if __name__ == "__main__":
    main()

"""One grid point of one arc run at several time-step divisors and reltol values.

    python tools/step_study.py --kit sky130hd --corner tt_025C_0v30 --cell sky130_fd_sc_hd__inv_1 \
        --pin A --slew 2.394e-3 --load 2.032e-15

Needs build/KIT/kit.lib and build/KIT/CORNER/fo4.json from the flow; runs in build/step_study.
"""
import argparse
import json
from pathlib import Path

from ovmargin import kits
from ovmargin.spice import deck as spice_deck
from ovmargin.spice.run import Runner
from ovmargin.timing import measure
from ovmargin.timing.characterise import Window, cell_arcs
from ovmargin.timing.flow import kit_view

DIVISORS = (1, 4, 16, 64)
RELTOLS = ("1e-4", "1e-5", "1e-6")


def main():
    parser = argparse.ArgumentParser()
    for name in ("kit", "corner", "cell", "pin"):
        parser.add_argument(f"--{name}", required=True)
    parser.add_argument("--state", type=int, default=0)
    parser.add_argument("--slew", type=float, required=True)
    parser.add_argument("--load", type=float, required=True)
    args = parser.parse_args()

    kit = kits.load(args.kit)
    corner = kits.parse_corner(args.corner)
    build = Path("build") / args.kit
    library, facts = kit_view(build / "kit.lib")
    thresholds = measure.Thresholds.from_header(facts)
    window = Window(json.loads((build / args.corner / "fo4.json").read_text())["corner_fo4"], thresholds)
    netlist = spice_deck.netlist_path(kit, build)
    cell = library.cell(args.cell)
    inputs = [pin.name for pin in cell.groups("pin") if pin.attr("direction").text == "input"]
    output = next(pin for pin in cell.groups("pin") if pin.attr("direction").text == "output")
    arc = cell_arcs(output.attr("function").text, inputs, output.name)[args.pin][args.state]

    # the deck's own reltol at every divisor, the tighter ones at the first two
    cases = [(reltol, divisor) for reltol in RELTOLS for divisor in DIVISORS
             if reltol == RELTOLS[0] or divisor <= 4]
    step = window.step(args.slew, args.load)
    decks = []
    for reltol, divisor in cases:
        text = measure.arc_deck(kit, corner, netlist, args.cell, arc, inputs, output.name,
                                [("p0", args.slew, args.load, window(args.slew, args.load), step / divisor)],
                                thresholds)
        decks.append(text.replace(".option reltol=1e-4", f".option reltol={reltol}"))
    outputs = Runner(build / "step_study", kit).run_all(decks)

    print(f"{args.cell} {args.pin} when {arc.when or '1'} at {args.corner}, slew {args.slew:g} s, "
          f"load {args.load:g} F, step {step:.4g} s")
    print("reltol   divisor  d_rise        d_fall        s_rise        s_fall")
    for (reltol, divisor), text in zip(cases, outputs):
        if isinstance(text, Exception):
            raise SystemExit(f"reltol {reltol}, divisor {divisor}: {text}")
        values = measure.read_points(text).get("p0")
        if values is None:
            raise SystemExit(f"reltol {reltol}, divisor {divisor}: no POINT record")
        print(f"{reltol:8} {divisor:<8} " + "  ".join(f"{values[name]:.6e}" for name in
                                                      ("d_rise", "d_fall", "s_rise", "s_fall")))


if __name__ == "__main__":
    main()

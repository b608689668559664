# Model bench: block simulations, the model, and the transistors beside it

import math
import os
import subprocess
import sys
from pathlib import Path

from lna import blocks, model
from lna.modes import LABELS, MODES

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "model.sp"
LNA_DECK = ROOT / "benches" / "model_lna.sp"
TOP = ROOT / "netlist" / "lna.spice"
INDUCTOR = ROOT / "netlist" / "ind_q10.spice"

# The block runs take these schematics, since only the assembled macro is extracted
MACRO = ROOT / "netlist" / "lna_macro.spice"
CORE = ROOT / "netlist" / "lna_core.spice"
BLOCKS = [ROOT / "netlist" / f"lna_{block}.spice" for block in ("bias", "drive", "match", "supply")]

# Where the extracted wiring between the macro's RF nets goes in the model
# Wiring that reaches a net inside the core goes into the core's own block run
# instead, because a cascode source returns most of the current it takes.
# The few femtofarads from lg to src are taken as two shunts to ground.
WIRED_NETS = {"lg", "gate", "src", "drain", "rfout"}
CORE_INNER = "xcore_"
PASSIVE_WIRING = {
    ("ground", "lg"): ("bias", "shunt_in"),
    ("gate", "lg"): ("bias", "series"),
    ("gate", "ground"): ("bias", "shunt_out"),
    ("drain", "ground"): ("match", "shunt_in"),
    ("drain", "rfout"): ("match", "series"),
    ("ground", "rfout"): ("match", "shunt_out"),
    ("lg", "src"): ("bias", "shunt_in"),
}
CORE_WIRING = {
    ("gate", "src"): ("gate_source",),
    ("ground", "src"): ("source_shunt",),
    ("lg", "src"): ("source_shunt",),
}


def check_deck_codes(text, name):
    """Raise unless the deck has one code loop, over each mode's first form in order."""
    lists = [line.split()[2:] for line in text.splitlines() if line.startswith("foreach code ")]
    if len(lists) != 1:
        raise ValueError(f"{name}: {len(lists)} code loops, expected one")
    first = [forms[0] for forms in MODES.values()]
    if lists[0] != first:
        raise ValueError(f"{name}: codes {lists[0]}, expected {first}")


def reaches_core(first, second):
    """Whether a wiring capacitor of the extracted macro touches a net inside the core."""
    return first.startswith(CORE_INNER) or second.startswith(CORE_INNER)


def wired_core(folder, capacitors):
    """The core's schematic with the extracted wiring that reaches its inner nets, for the block runs."""
    ports = dict(zip(blocks.instance_nets(MACRO, "lna_macro", "Xcore"), blocks.subckt_ports(CORE, "lna_core")))
    lines = []
    for index, (first, second, farads) in enumerate(capacitors):
        if not reaches_core(first, second):
            continue
        ends = [net[len(CORE_INNER):] if net.startswith(CORE_INNER) else ports.get(net) for net in (first, second)]
        if None in ends:
            raise ValueError(f"wiring from {first} to {second} reaches the core from a net it has no port for")
        lines.append(f"cwire{index} {ends[0]} {ends[1]} {farads:.6g}")
    text = CORE.read_text()
    end = text.lower().rindex(".ends")
    path = Path(folder) / "lna_core_wired.spice"
    path.write_text(text[:end] + "* wiring of the extracted macro\n" + "\n".join(lines) + "\n" + text[end:])
    print(f"core block with {len(lines)} wiring capacitors of the extracted macro", file=sys.stderr)
    return path


def write_deck(folder, deck, header, netlist, ls_loss, core):
    """Copy of a bench deck with the corner's header, the cells and LS's loss, ready to run."""
    text = deck.read_text()
    check_deck_codes(text, deck.name)
    title, body = text.split("\n", 1)
    lines = [
        title,
        f".include {header}",
        f".include {core}",
        *(f".include {block}" for block in BLOCKS),
        f".include {netlist}",
        f".include {TOP}",
        f".include {INDUCTOR}",
        f".param ls_loss={ls_loss!r}",
        body,
    ]
    path = Path(folder) / f"{deck.stem}_run.sp"
    path.write_text("\n".join(lines))
    return path


def run_ngspice(deck):
    """Run one deck in its own folder; raise on any failure."""
    folder = deck.parent
    log = deck.with_suffix(".log")
    print(f"running ngspice on {deck.name}", file=sys.stderr)
    result = subprocess.run(["ngspice", "-b", "-o", str(log), deck.name], cwd=folder,
                            capture_output=True, text=True)
    text = log.read_text() if log.exists() else ""
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode}; see {log}")
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "fatal" in lowered or "no such vector" in lowered:
            raise RuntimeError(f"ngspice: {line.strip()} (see {log})")
    return log


def measure_mode(folder, code, kelvin, ls_loss):
    """Mode of the model from the core's gate ramps, AC runs and .noise in one form."""
    vgs, vs, total, drain, bias = blocks.sweep(folder, code)
    taylor = blocks.fit_surface(vgs, vs, total, bias)
    g1 = taylor[(1, 0)]
    output_g1 = blocks.fit_surface(vgs, vs, drain, bias)[(1, 0)]
    if not (g1 > 0 and 0 < output_g1 <= 1.01 * g1):
        raise ValueError(f"code {code}: g1 {g1:.4g} S with {output_g1:.4g} S at the output")
    admittances = blocks.core_admittances(folder, code)
    source_node = admittances[blocks.CARRIER][1, 1] + 1 / ls_loss
    density = blocks.drain_noise_density(folder, code, source_node)
    core = {frequency: blocks.core_elements(y) for frequency, y in admittances.items()}
    carrier = core[blocks.CARRIER]
    return model.Mode(
        g1=g1, g2=taylor[(2, 0)], g3=taylor[(3, 0)],
        source_terms={power: value for power, value in taylor.items()
                      if power[1] > 0 and sum(power) > 1},
        gate_charge=blocks.gate_charge(folder, code, carrier.gate_shunt + carrier.gate_drain),
        drain_charge=blocks.drain_charge(folder, code),
        drain_terms=blocks.drain_conductance(folder, code),
        output_fraction=output_g1 / g1,
        gamma=density / (4 * model.BOLTZMANN * kelvin * g1),
        core=core,
    )


def comparison(figures, transistor):
    """Transistor S21 of each mode, the model's S21 error and each mode's step error.

    figures holds model_s21_MODE_db and model_iip3_lgfp_dbm; transistor maps the
    first form of each mode to its S21 in dB. Returns the new figures and the
    step error of each mode but HG-FP.
    """
    reference = transistor[MODES["hgfp"][0]]
    compared = {}
    for mode, forms in MODES.items():
        compared[f"tran_s21_{mode}_db"] = transistor[forms[0]]

    compared["iip3_lgfp_dbm"] = figures["model_iip3_lgfp_dbm"]
    compared["s21_error_db"] = abs(figures["model_s21_hgfp_db"] - reference)
    steps = {}
    for mode, forms in MODES.items():
        if mode == "hgfp":
            continue
        model_step = figures[f"model_s21_{mode}_db"] - figures["model_s21_hgfp_db"]
        compared[f"model_step_{mode}_db"] = model_step
        steps[mode] = abs(transistor[forms[0]] - reference - model_step)
    return compared, steps


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15

    # Inductors and R2 as the top netlist has them
    found = blocks.inductors(TOP, INDUCTOR)
    lg, ls, ld = (model.Inductor(*found[name]) for name in ("XLG", "XLS", "XLD"))
    r2 = blocks.element(TOP, "R2")

    # Block simulations, then the whole LNA in a deck of its own
    capacitors = blocks.wiring_capacitors(os.environ["SIGNOFF_NETLIST"], "lna_macro")
    core = wired_core(folder, capacitors)
    for deck in (DECK, LNA_DECK):
        run_ngspice(write_deck(folder, deck, os.environ["SIGNOFF_HEADER"],
                               os.environ["SIGNOFF_NETLIST"], ls.ohms, core))
    print(f"core current {blocks.bias_point(folder)['i(vsa)'] * 1e3:.4f} mA in HG-FP bias",
          file=sys.stderr)
    passives = blocks.passive_blocks(folder)

    # Wiring of the extracted macro at the block ports, which the block schematics lack
    wiring = blocks.wiring([item for item in capacitors if not reaches_core(*item[:2])], WIRED_NETS)
    for (first, second), farads in sorted(wiring.items()):
        print(f"wiring {first} to {second}: {farads * 1e15:.2f} fF", file=sys.stderr)
    unused = set(wiring) - set(PASSIVE_WIRING) - set(CORE_WIRING)
    if unused:
        raise ValueError(f"no place in the model for the wiring between {sorted(unused)}")
    for frequency, found in passives.items():
        for pair, (block, part) in PASSIVE_WIRING.items():
            network = getattr(found, block)
            setattr(network, part, getattr(network, part) + 2j * math.pi * frequency * wiring.get(pair, 0.0))

    lna = model.Lna(lg=lg, ls=ls, ld=ld, r2=r2, passives=passives, kelvin=kelvin)

    # Model of each mode
    figures = {}
    for mode, forms in MODES.items():
        print(f"model of {LABELS[mode]} from code {forms[0]}", file=sys.stderr)
        parameters = measure_mode(folder, forms[0], kelvin, ls.ohms)
        for frequency, core in parameters.core.items():
            for pair, parts in CORE_WIRING.items():
                admittance = 2j * math.pi * frequency * wiring.get(pair, 0.0)
                for part in parts:
                    setattr(core, part, getattr(core, part) + admittance)
        figures[f"model_s21_{mode}_db"] = model.db(model.s21(lna, parameters))
        figures[f"model_s11_{mode}_db"] = model.db(model.s11(lna, parameters))
        figures[f"model_nf_{mode}_db"] = model.noise_figure_db(lna, parameters)
        figures[f"model_iip3_{mode}_dbm"] = model.iip3_dbm(lna, parameters)
        figures[f"model_g1_{mode}_ms"] = parameters.g1 * 1e3
        figures[f"model_gamma_{mode}"] = parameters.gamma

    # Transistors, first form of each mode
    transistor = {forms[0]: model.db(blocks.whole_lna(folder, forms[0])[0])
                  for forms in MODES.values()}
    compared, steps = comparison(figures, transistor)
    figures.update(compared)

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for mode, error in steps.items():
        print(f"step_error_{mode}_db = {error:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

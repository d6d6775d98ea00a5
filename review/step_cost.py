"""The gain step's cost in high gain: least in-band S21 of the amplifier as signoff netlists it,
against copies of that netlist with some or all of the step's devices cut out of lna_core."""

import os
import re
import sys
from pathlib import Path

from schwake.measure import sparam
from schwake.measure.common import MeasureError, ngspice_failure

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "review" / "step_cost.sp"

# The step's devices at stage 1, each known in the extracted core by its model and one of its
# nets, and found exactly once. The gate of stage 2's shunt (shunt_n) stays, since MO in lna_cas
# would float without it.
DEVICES = {
    "MF": ("sg13_lv_nmos", "xstep_rp"),
    "Rp": ("rppd", "xstep_rp"),
    "MX": ("sg13_lv_nmos", "xstep_xs"),
    "Cx": ("cap_cmim", "xstep_xs"),
}

# on1's gate: every device on on1_n or a1
GATE_NETS = {"xstep_on1_n", "xstep_a1"}

# each cut and the devices it takes out; "bare" is the amplifier without the step
CUTS = {
    "bare": ["MF", "Rp", "MX", "Cx", "gate"],
    "feedback": ["MF", "Rp"],
    "mf": ["MF"],
    "shunt": ["MX", "Cx"],
}

PORTS = {"g", "gn", "x", "g2", "vdd1", "vcas", "en_s1", "en_s2", "step", "shunt_n", "vdd", "vss"}


class CostError(Exception):
    pass


def core_lines(netlist):
    """The lines of lna_core's subcircuit and where it sits in the netlist."""
    lines = netlist.splitlines()
    starts = [i for i, line in enumerate(lines) if re.match(r"\.subckt\s+lna_core\s", line, re.I)]
    if len(starts) != 1:
        raise CostError(f"{len(starts)} subcircuits lna_core in the netlist, one expected")
    start = starts[0]
    for end in range(start + 1, len(lines)):
        if re.match(r"\.ends\b", lines[end], re.I):
            return lines, start, end
    raise CostError("lna_core has no .ends")


def nets_of(line):
    """The nets of an instance line: a subcircuit's terminals, or a capacitor's two."""
    words = line.split()
    if words[0][0] in "Cc":
        return words[1:3]
    if words[0][0] in "Xx":
        terminals = []
        for word in words[1:]:
            if "=" in word:
                break
            terminals.append(word)
        return terminals[:-1]
    return words[1:3]


def model_of(line):
    words = line.split()
    return next((words[i - 1] for i, word in enumerate(words) if "=" in word), words[-1])


def is_device(line):
    return line[:1] in "Xx"


def is_wiring(line):
    return line[:1] in "Cc"


def find_devices(body):
    """The lines of each step device in lna_core's body."""
    found = {}
    for name, (model, net) in DEVICES.items():
        hits = [i for i, line in enumerate(body)
                if is_device(line) and model_of(line) == model and net in nets_of(line)]
        if len(hits) != 1:
            raise CostError(f"{len(hits)} {model} on {net} in the extracted lna_core, where "
                            f"{name} alone is expected")
        found[name] = hits
    found["gate"] = [i for i, line in enumerate(body)
                     if is_device(line) and GATE_NETS & set(nets_of(line))]
    if len(found["gate"]) < 4:
        raise CostError(f"{len(found['gate'])} devices of on1's gate in the extracted lna_core")
    return found


def cut(netlist, names):
    """The netlist with the named devices out of lna_core, and the wiring of every net that no
    device touches any more. Floating metal keeps its wiring."""
    lines, start, end = core_lines(netlist)
    body = lines[start + 1:end]
    found = find_devices(body)
    removed = {i for name in names for i in found[name]}
    kept = [line for i, line in enumerate(body) if i not in removed]

    live = set(PORTS)
    for line in kept:
        if is_device(line) or line.startswith("Rfloat"):
            live |= set(nets_of(line))
    kept = [line for line in kept if not (is_wiring(line) and not set(nets_of(line)) <= live)]
    return "\n".join(lines[:start + 1] + kept + lines[end:]) + "\n", len(removed)


def simulate(folder, netlist, environment):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(netlist)
    amplifier = (ROOT / "spice" / "schwake.spice").read_text()
    amplifier = "\n".join(line for line in amplifier.splitlines()
                          if not line.lower().startswith(".include"))
    (folder / "amplifier.spice").write_text(amplifier + "\n")
    body = DECK.read_text().splitlines()
    deck = [body[0],
            f".include {environment['SIGNOFF_HEADER']}",
            f".include {folder / 'cells.spice'}",
            f".include {ROOT / 'spice' / 'coil.spice'}",
            f".include {folder / 'amplifier.spice'}",
            f".include {ROOT / 'benches' / 'fixture.spice'}"] + body[1:]
    (folder / "run.sp").write_text("\n".join(deck) + "\n")
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    (folder / ".spiceinit").write_text("".join(
        f"osdi {kit / name}\n" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi",
                                            "mosvar.osdi")))

    log = folder / "run.log"
    reason = ngspice_failure("run.sp", folder, log)
    if reason:
        raise CostError(f"{folder / 'run.sp'}: {reason}, see {log}")
    return sparam.measure(["--file", str(folder / "sp.s2p"), "--only", "s21"])["s21_min_db"]


def main():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        print(f"error: not run by signoff: {', '.join(missing)} not set", file=sys.stderr)
        return 1
    environment = {name: os.environ[name] for name in names}
    folder = Path(environment["SIGNOFF_DIR"])
    netlist = Path(environment["SIGNOFF_NETLIST"]).read_text()

    try:
        with_step = simulate(folder / "step", netlist, environment)
        print(f"s21_min_db = {with_step:.4f} dB")
        for name, devices in CUTS.items():
            copy, count = cut(netlist, devices)
            s21 = simulate(folder / name, copy, environment)
            print(f"{name}: {count} devices cut ({', '.join(devices)})")
            if name == "bare":
                print(f"s21_bare_db = {s21:.4f} dB")
                print(f"cost_db = {s21 - with_step:.4f} dB")
            else:
                print(f"cost_{name}_db = {s21 - with_step:.4f} dB")
    except (CostError, MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

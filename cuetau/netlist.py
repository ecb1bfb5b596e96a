# ==============================================================================
# netlist.py  Device set and junction areas of the cell netlists
# ==============================================================================

import re
from pathlib import Path

DEVICES    = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__nfet_01v8_lvt"}
PASSIVES   = {"sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__res_high_po_0p35", "sky130_fd_pr__res_xhigh_po_0p35"}
JUNCTIONS  = ("ad", "as", "pd", "ps")


class NetlistError(ValueError):
    pass


def instance_lines(text):
    """Instance cards with their continuation lines joined, comments dropped."""
    cards = []
    for line in text.splitlines():
        line = line.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise NetlistError(f"continuation with no card before it: {line!r}")
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)
    return [card for card in cards if card[:1] in "Xx"]


def check_cell(path):
    """Problems of one cell file: kit devices outside the allowed set, MOSFETs without junctions."""
    text = Path(path).read_text()
    problems = []
    for card in instance_lines(text):
        models = [word for word in card.split() if word.startswith("sky130_fd_pr__")]
        if not models:
            continue
        model = models[0]
        if model not in DEVICES | PASSIVES:
            problems.append(f"{path}: {card.split()[0]} uses {model}")
        if model in DEVICES:
            given = dict(re.findall(r"(\w+)=(\S+)", card))
            missing = [key for key in JUNCTIONS if key not in given]
            if missing:
                problems.append(f"{path}: {card.split()[0]} has no {' '.join(missing)}")
    return problems

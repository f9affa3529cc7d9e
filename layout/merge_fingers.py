#!/usr/bin/env python3
"""Parallel finger merge of an extracted netlist"""

import re
import sys
from pathlib import Path

JUNCTIONS = ("ad", "as", "pd", "ps")
MOSFET_MODEL = re.compile(r"^sky130_fd_pr__\w*[np]fet\w*$", re.I)
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.I)
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}


class NetlistError(Exception):
    pass


def number(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(text)
    scale = SCALES.get((match.group(2) or "").lower(), 1.0)
    return float(match.group(1)) * scale


def split_card(text, where):
    """Name, nets, model and parameters of an X card."""
    tokens = text.split()
    plain = [token for token in tokens if "=" not in token]
    params = [token for token in tokens if "=" in token]
    if tokens[:len(plain)] != plain or len(plain) < 3:
        raise NetlistError(f"{where}: cannot read the instance: {text}")
    values = {}
    for param in params:
        key, _, value = param.partition("=")
        if not key or not value or key.lower() in values:
            raise NetlistError(f"{where}: cannot read the parameter {param}: {text}")
        values[key.lower()] = value
    return plain[0], plain[1:-1], plain[-1], values


def read_cards(lines, where):
    """Join continuation lines, keeping the number of each card's first line."""
    cards = []
    for line_number, line in enumerate(lines, 1):
        text = line.strip()
        if text.startswith("+"):
            if not cards or cards[-1][1][:1] in ("", "*"):
                raise NetlistError(f"{where}:{line_number}: continuation with nothing to continue")
            cards[-1][1] += " " + text[1:].strip()
        else:
            cards.append([line_number, text])
    return cards


def parse(lines, where):
    """Each card as (kind, text, details): kept as written, or a MOSFET to merge."""
    parsed = []
    for line_number, text in read_cards(lines, where):
        at = f"{where}:{line_number}"
        head = text[:1].lower()
        if not text or head == "*":
            parsed.append(("keep", text, None))
        elif head == ".":
            if text.split()[0].lower() not in (".subckt", ".ends", ".end"):
                raise NetlistError(f"{at}: unexpected control card: {text}")
            parsed.append(("keep", text, None))
        elif head in "cr":
            tokens = text.split()
            try:
                if len(tokens) != 4:
                    raise ValueError(text)
                number(tokens[3])
            except ValueError:
                raise NetlistError(f"{at}: cannot read the element: {text}") from None
            parsed.append(("keep", text, None))
        elif head == "x":
            name, nets, model, params = split_card(text, at)
            if not MOSFET_MODEL.match(model):
                parsed.append(("keep", text, None))
                continue
            if len(nets) != 4:
                raise NetlistError(f"{at}: a MOSFET needs four nets: {text}")
            if "m" in params or "mult" in params:
                raise NetlistError(f"{at}: already multiplied, not a single finger: {text}")
            try:
                sizes = {key: number(value) for key, value in params.items()}
            except ValueError as error:
                raise NetlistError(f"{at}: cannot read the value {error}: {text}") from None
            if "w" not in sizes or "l" not in sizes:
                raise NetlistError(f"{at}: a MOSFET needs w and l: {text}")
            parsed.append(("mosfet", text, (name, nets, model, params, sizes)))
        else:
            raise NetlistError(f"{at}: unexpected element: {text}")
    return parsed


def group_key(details):
    """Fingers in parallel share model, gate, bulk, the drain and source pair and every size."""
    _, (drain, gate, source, bulk), model, _, sizes = details
    others = tuple(sorted((key, value) for key, value in sizes.items() if key not in JUNCTIONS))
    return model.lower(), gate, bulk, frozenset((drain, source)), others


def merged_card(fingers):
    """One instance for the fingers, each net keeping its junction area and perimeter."""
    name, nets, model, params, _ = fingers[0]
    if len(fingers) == 1:
        return None
    drain, source = nets[0], nets[2]
    totals = dict.fromkeys(JUNCTIONS, 0.0)

    # Sum each side's junctions onto the first finger's drain and source
    for _, (finger_drain, _, _, _), _, _, sizes in fingers:
        same = finger_drain == drain
        totals["ad"] += sizes.get("ad" if same else "as", 0.0)
        totals["as"] += sizes.get("as" if same else "ad", 0.0)
        totals["pd"] += sizes.get("pd" if same else "ps", 0.0)
        totals["ps"] += sizes.get("ps" if same else "pd", 0.0)

    # Write the per-copy share, which m multiplies back to the totals
    # BSIM4 with perMod 1 takes w off each perimeter but leaves a zero one at zero, so a merged dummy
    # with a zero-perimeter finger keeps about w less sidewall on its net (0.13 fF at w=4 on sky130).
    count = len(fingers)
    written = []
    for key, value in params.items():
        written.append(f"{key}={totals[key] / count:.6g}" if key in JUNCTIONS else f"{key}={value}")
    written += [f"{key}={totals[key] / count:.6g}" for key in JUNCTIONS
                if key not in params and totals[key]]
    written += [f"mult={count}", f"m={count}"]
    return " ".join([name, drain, nets[1], source, nets[3], model] + written)


def merge(lines, where="netlist"):
    """The netlist with parallel MOSFET fingers merged, and counts of MOSFETs before and after."""
    parsed = parse(lines, where)
    if not any(text.lower().startswith(".subckt") for _, text, _ in parsed):
        raise NetlistError(f"{where}: no .subckt card")
    groups = {}
    for kind, _, details in parsed:
        if kind == "mosfet":
            groups.setdefault(group_key(details), []).append(details)
    if not groups:
        raise NetlistError(f"{where}: no MOSFET")

    # Put each merged instance where its first finger was
    output = []
    for kind, text, details in parsed:
        if kind != "mosfet":
            output.append(text)
            continue
        fingers = groups[group_key(details)]
        if fingers[0] is details:
            output.append(merged_card(fingers) or text)
    before = sum(len(fingers) for fingers in groups.values())
    return output, before, len(groups)


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED.spice MERGED.spice")
    source, target = Path(argv[1]), Path(argv[2])
    target.unlink(missing_ok=True)
    if not source.is_file():
        sys.exit(f"merge_fingers: {source} is missing: run signoff extract first")

    print(f"merging parallel fingers of {source}")
    try:
        lines, before, after = merge(source.read_text().splitlines(), str(source))
    except NetlistError as error:
        sys.exit(f"merge_fingers: {error}")

    # Name the generator under the extractor's title line
    title = lines[0] if lines and lines[0].startswith("*") else "*"
    rest = lines[1:] if lines and lines[0].startswith("*") else lines
    header = [title, f"* Parallel fingers merged by layout/merge_fingers.py from {source}"]
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(header + rest) + "\n")
    print(f"wrote {target}: {before} MOSFETs as {after} instances")


if __name__ == "__main__":
    main(sys.argv)

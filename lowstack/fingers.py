"""Fingers of each extracted transistor merged into one device, dummies dropped.

Magic extracts every finger as a device, which costs the lane benches about three times
the schematic's CPU time. Every other line, each capacitor included, is copied unchanged.
"""

import re
import sys
from pathlib import Path

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "": 1.0}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumk]?)", re.I)
SUMMED = ("w", "ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.fullmatch(text)
    if match is None:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def transistor(words):
    """(drain, gate, source, bulk, model, params) of a kit MOS line, or None for any other line."""
    if len(words) < 6 or words[0][0] not in "Xx" or not re.fullmatch(r"sg13_(lv|hv)_[np]mos", words[5], re.I):
        return None
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"{words[0]}: parameter without a value: {word}")
        key, text = word.split("=", 1)
        params[key.lower()] = text
    missing = [key for key in SUMMED + ("l",) if key not in params]
    if missing:
        raise NetlistError(f"{words[0]}: no {', '.join(missing)}")
    if "m" in params and value(params["m"]) != 1:
        raise NetlistError(f"{words[0]}: m={params['m']} is not merged")
    return (*words[1:5], words[5], params)


def merge_subckt(lines):
    kept, devices = [], {}
    for line in lines:
        found = transistor(line.split())
        if found is None:
            kept.append(line)
            continue
        drain, gate, source, bulk, model, params = found
        if drain == gate == source == bulk:
            continue
        fixed = tuple(sorted((key, text) for key, text in params.items() if key not in SUMMED + ("ng",)))
        key = (frozenset((drain, source)), gate, bulk, model.lower(), fixed)
        entry = devices.setdefault(key, {"drain": drain, "source": source, "gate": gate, "bulk": bulk,
                                         "model": model, "fixed": fixed, "ng": 0,
                                         **{name: 0.0 for name in SUMMED}})
        flipped = drain != entry["drain"]
        entry["w"] += value(params["w"])
        entry["ng"] += int(value(params.get("ng", "1")))
        entry["ad"] += value(params["as" if flipped else "ad"])
        entry["as"] += value(params["ad" if flipped else "as"])
        entry["pd"] += value(params["ps" if flipped else "pd"])
        entry["ps"] += value(params["pd" if flipped else "ps"])

    merged = []
    for index, entry in enumerate(devices.values()):
        fixed = " ".join(f"{key}={text}" for key, text in entry["fixed"])
        merged.append(f"XF{index} {entry['drain']} {entry['gate']} {entry['source']} {entry['bulk']} {entry['model']}"
                      f" w={entry['w'] * 1e6:.6g}u ng={entry['ng']} ad={entry['ad'] * 1e12:.6g}p"
                      f" as={entry['as'] * 1e12:.6g}p pd={entry['pd'] * 1e6:.6g}u ps={entry['ps'] * 1e6:.6g}u"
                      f" {fixed}".rstrip() + "\n")
    return kept[:1] + merged + kept[1:]


def merge(text):
    lines = text.splitlines(keepends=True)
    result, body = [], None
    for line in lines:
        head = line.split()[:1]
        if head and head[0].lower() == ".subckt":
            if body is not None:
                raise NetlistError("a .subckt inside a .subckt")
            body = [line]
        elif body is not None:
            body.append(line)
            if head and head[0].lower() == ".ends":
                result += merge_subckt(body)
                body = None
        else:
            if transistor(line.split()) is not None:
                raise NetlistError("a transistor outside any .subckt")
            result.append(line)
    if body is not None:
        raise NetlistError("a .subckt without .ends")
    if not any(line.split()[:1] and line.split()[0].lower() == ".subckt" for line in result):
        raise NetlistError("no .subckt")
    return "".join(result)


def main(argv):
    if len(argv) < 3:
        raise SystemExit("usage: python3 -m lowstack.fingers SOURCE_FOLDER TARGET_FOLDER CELL ...")
    source, target = Path(argv[0]), Path(argv[1])
    target.mkdir(parents=True, exist_ok=True)
    for cell in argv[2:]:
        path = source / f"{cell}.spice"
        if not path.is_file():
            raise SystemExit(f"fingers: no {path}")
        try:
            text = merge(path.read_text())
        except NetlistError as error:
            raise SystemExit(f"fingers: {path}: {error}")
        (target / f"{cell}.spice").write_text(f"* {cell}, fingers merged by lowstack/fingers.py from {path}\n" + text)
        print(target / f"{cell}.spice")


if __name__ == "__main__":
    main(sys.argv[1:])

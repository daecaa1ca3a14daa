"""Facts read from the project's SPICE netlists: MIM capacitors and their plates."""

import re
from pathlib import Path

MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
# Kit model card of cap_mim_m3_1 at the nominal corner: area term only, each side grown by 0.15 um
MIM_AREA_F_PER_UM2 = 2.0e-15
MIM_GROWTH_UM = 0.15


class NetlistError(ValueError):
    pass


def _cards(text):
    """Lines with continuations joined, comments and inline comments dropped."""
    lines = []
    for raw in text.split("\n"):
        line = re.sub(r"\s[;$].*", "", raw).rstrip()
        if not line or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuit(text, name):
    """The cards of one .subckt: (ports, body cards)."""
    cards, found, body = _cards(text), None, []
    for card in cards:
        words = card.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            found = [word for word in words[2:] if "=" not in word]
            continue
        if found is not None:
            if words[0].lower() == ".ends":
                return found, body
            body.append(card)
    raise NetlistError(f"no complete .subckt {name} in the netlist")


def _number(word):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?", word.strip().lower())
    if not match:
        raise NetlistError(f"{word!r} is not a plain number")
    return float(match[1]) * scale.get(match[2] or "", 1)


def mim_capacitors(text, cell):
    """[(top plate, bottom plate, area um2, capacitance F)] of the MIM devices directly inside a cell."""
    _, body = subcircuit(text, cell)
    found = []
    for card in body:
        words = card.split()
        if not any(word.lower() == MIM_MODEL for word in words):
            continue
        at = [word.lower() for word in words].index(MIM_MODEL)
        if at < 3:
            raise NetlistError(f"MIM card with fewer than two plates: {card!r}")
        values = dict(word.lower().split("=", 1) for word in words[at + 1:] if "=" in word)
        try:
            width, length = _number(values["w"]), _number(values["l"])
        except KeyError:
            raise NetlistError(f"MIM card without w and l: {card!r}") from None
        copies = _number(values.get("m", values.get("mult", "1")))
        if width <= 0 or length <= 0 or copies < 1 or copies != int(copies):
            raise NetlistError(f"MIM card with an impossible size: {card!r}")
        area = width * length * copies
        capacitance = copies * MIM_AREA_F_PER_UM2 * (width + MIM_GROWTH_UM) * (length + MIM_GROWTH_UM)
        found.append((words[1].lower(), words[2].lower(), area, capacitance))
    return found


def capacitance_between(capacitors, first, second):
    """Total capacitance of the MIM devices whose plates are these two nets, in either order."""
    pair = {first.lower(), second.lower()}
    total = sum(capacitance for top, bottom, _, capacitance in capacitors if {top, bottom} == pair)
    if total == 0:
        raise NetlistError(f"no MIM capacitor between {first} and {second}")
    return total


def instance(text, cell, name):
    """The nets of one instance inside a cell, in order."""
    _, body = subcircuit(text, cell)
    for card in body:
        words = card.split()
        if words[0].lower() == name.lower():
            return [word.lower() for word in words[1:-1] if "=" not in word]
    raise NetlistError(f"no instance {name} in {cell}")


def mosfets(text, cell, named=False):
    """(drain, gate, source, body) of every kit MOSFET directly inside a cell; with named, each as
    (instance name, (drain, gate, source, body))."""
    _, body = subcircuit(text, cell)
    found = []
    for card in body:
        words = [word.lower() for word in card.split()]
        model = next((word for word in words if re.fullmatch(r"sky130_fd_pr__[np]fet_\w+", word)), None)
        if model:
            nodes = words[1:words.index(model)]
            if len(nodes) != 4:
                raise NetlistError(f"MOSFET card without four terminals: {card!r}")
            found.append((words[0], tuple(nodes)) if named else tuple(nodes))
    return found


def read(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path} does not exist")
    return path.read_text(errors="replace")


AREA_WORDS = ("ad", "as", "pd", "ps")


def merge_parallel(text):
    """The netlist with the equal kit MOSFETs of a cell that share all four terminals written as one
    device of that many copies (m), for runs without mismatch.

    A drawn cell repeats unit devices (a trim leg of eight units, a core of thirteen), and the
    extraction lists each one; ngspice then evaluates every unit at every Newton iteration. Without
    mismatch the units carry one current each, so one device with m copies and the units' mean
    junction areas and perimeters draws the same currents and charges. Drain and source are
    interchangeable, so a unit drawn the other way round joins the group with its areas swapped.
    Comments go; every other card is kept as it stands."""
    out, groups, inside = [], {}, False
    for card in _cards(text):
        words = card.split()
        head = words[0].lower()
        if head == ".subckt":
            inside, groups = True, {}
        elif head == ".ends":
            inside = False
        model = next((word for word in words if re.fullmatch(r"sky130_fd_pr__[np]fet_\w+", word.lower())), None)
        if not inside or head[0] != "x" or model is None:
            out.append(card)
            continue
        if words.index(model) != 5:
            raise NetlistError(f"MOSFET card without four terminals: {card!r}")
        drain, gate, source, body = (word.lower() for word in words[1:5])
        values = {}
        for word in words[6:]:
            if "=" not in word:
                raise NetlistError(f"MOSFET parameter without a value: {card!r}")
            key, value = word.split("=", 1)
            values[key.lower()] = _number(value)
        copies = values.pop("m", 1.0)
        given = frozenset(word for word in AREA_WORDS if word in values)
        area = {word: values.pop(word, 0.0) for word in AREA_WORDS}
        if source < drain:
            drain, source = source, drain
            area = {"ad": area["as"], "as": area["ad"], "pd": area["ps"], "ps": area["pd"]}
            given = frozenset({"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[word] for word in given)
        key = (drain, gate, source, body, model, tuple(sorted(values.items())), given)
        if key not in groups:
            groups[key] = {"name": words[0], "nodes": (drain, gate, source, body), "model": model,
                           "values": values, "given": given, "copies": 0.0, "area": dict.fromkeys(AREA_WORDS, 0.0)}
            out.append(groups[key])
        group = groups[key]
        group["copies"] += copies
        for word in AREA_WORDS:
            group["area"][word] += copies * area[word]
    lines = []
    for item in out:
        if isinstance(item, str):
            lines.append(item)
            continue
        copies = item["copies"]
        words = [item["name"], *item["nodes"], item["model"]]
        words += [f"{key}={value:.6g}" for key, value in item["values"].items()]
        words += [f"{key}={item['area'][key] / copies:.6g}" for key in AREA_WORDS if key in item["given"]]
        if copies != 1:
            words.append(f"m={copies:g}")
        lines.append(" ".join(words))
    return "\n".join(lines) + "\n"

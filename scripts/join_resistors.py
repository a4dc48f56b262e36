#!/usr/bin/env python3
"""Join the res_xhigh_po segments of Magic's flat extracted netlist into one instance per series string,
and drop the dummies."""

import argparse
import collections
import dataclasses
import itertools
import pathlib
import re
import sys

MODEL = "res_xhigh_po"
# the kit's fixed-width subcircuits, each of which calls the scalable model at its own w
FIXED_WIDTH = re.compile(r"(sky130_fd_pr__res_xhigh_po)_(\d+)p(\d+)")
SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa]?)", re.IGNORECASE)


class JoinError(Exception):
    pass


@dataclasses.dataclass
class Card:
    line: int
    text: str
    words: list


@dataclasses.dataclass
class Device:
    card: int
    name: str
    nets: list
    model: str = ""
    params: dict = dataclasses.field(default_factory=dict)


@dataclasses.dataclass
class Capacitor:
    card: int
    name: str
    nets: tuple
    farads: float


@dataclasses.dataclass
class Netlist:
    cards: list
    name: str = ""
    ports: set = dataclasses.field(default_factory=set)
    devices: list = dataclasses.field(default_factory=list)
    capacitors: list = dataclasses.field(default_factory=list)


def number(text, card):
    match = NUMBER.fullmatch(text)
    if not match:
        raise JoinError(f"line {card.line}: cannot read the number {text!r} in: {card.text.strip()}")
    return float(match[1]) * SCALE[match[2].lower()]


# reading

def read_cards(text):
    cards = []
    for line, physical in enumerate(text.splitlines(keepends=True), 1):
        if physical.startswith("+"):
            if not cards or not cards[-1].words or cards[-1].words[0].startswith("*"):
                raise JoinError(f"line {line}: continuation without a card to continue: {physical.strip()}")
            cards[-1].text += physical
            cards[-1].words += physical[1:].split()
        else:
            cards.append(Card(line, physical, physical.split()))
    return cards


def instance(index, card):
    words = card.words
    plain = [word for word in words if "=" not in word]
    if len(plain) < 3 or words[:len(plain)] != plain:
        raise JoinError(f"line {card.line}: cannot read the instance: {card.text.strip()}")
    params = dict(word.split("=", 1) for word in words[len(plain):])
    return Device(index, words[0], plain[1:-1], plain[-1], params)


def parse(text):
    netlist = Netlist(read_cards(text))
    inside = False
    for index, card in enumerate(netlist.cards):
        words = card.words
        first = words[0].lower() if words else "*"
        if first.startswith("*"):
            continue
        if first == ".subckt" and len(words) >= 2 and not netlist.name:
            netlist.name, netlist.ports, inside = words[1], set(words[2:]), True
        elif first == ".ends" and inside:
            inside = False
        elif first == ".end" and not inside:
            pass
        elif inside and first[0] == "c" and len(words) == 4:
            netlist.capacitors.append(Capacitor(index, words[0], (words[1], words[2]), number(words[3], card)))
        elif inside and first[0] == "r" and len(words) >= 4:
            netlist.devices.append(Device(index, words[0], words[1:3]))
        elif inside and first[0] == "x":
            netlist.devices.append(instance(index, card))
        else:
            raise JoinError(f"line {card.line}: cannot read: {card.text.strip()}")
    if inside or not netlist.name:
        raise JoinError("no complete .subckt in the netlist")
    return netlist


# series strings

def strings(netlist):
    """Each string of two or more segments, as its segments in order and the nets from one end to the other."""
    segments = [device for device in netlist.devices if MODEL in device.model and len(device.nets) == 3]
    terminals = collections.Counter(net for device in netlist.devices for net in device.nets)
    touching = collections.defaultdict(list)
    for segment in segments:
        for net in segment.nets[:2]:
            touching[net].append(segment)

    def kind(segment):
        return segment.model, segment.params.get("w"), segment.nets[2]

    links = collections.defaultdict(list)
    for net, pair in touching.items():
        if net in netlist.ports or terminals[net] != 2 or len(pair) != 2:
            continue
        first, second = pair
        if first is second or kind(first) != kind(second):
            continue
        links[first.name].append((net, second))
        links[second.name].append((net, first))

    found = []
    seen = set()
    for segment in segments:
        if len(links[segment.name]) != 1 or segment.name in seen:
            continue
        inner, _ = links[segment.name][0]
        chain = [segment]
        nets = [segment.nets[1] if segment.nets[0] == inner else segment.nets[0]]
        while True:
            near, far = chain[-1].nets[:2]
            nets.append(far if near == nets[-1] else near)
            following = [other for net, other in links[chain[-1].name] if net == nets[-1]]
            if not following:
                break
            chain.append(following[0])
        seen.update(member.name for member in chain)
        found.append((chain, nets))
    return found


def joined(chain, nets, netlist):
    """The string's first segment in the file, the line that replaces it, and each segment's l."""
    first = min(chain, key=lambda segment: segment.card)
    for segment in chain:
        if "l" not in segment.params:
            raise JoinError(f"{segment.name} has no l: {netlist.cards[segment.card].text.strip()}")
        if {**segment.params, "l": ""} != {**first.params, "l": ""}:
            raise JoinError(f"{segment.name} and {first.name} form one string but differ in parameters: "
                            f"{netlist.cards[segment.card].text.strip()} against "
                            f"{netlist.cards[first.card].text.strip()}")

    # total l in the first segment's unit
    lengths = [number(segment.params["l"], netlist.cards[segment.card]) for segment in chain]
    unit = NUMBER.fullmatch(first.params["l"])[2]
    params = {**first.params, "l": f"{sum(lengths) / SCALE[unit.lower()]:.10g}{unit}"}
    words = [first.name, nets[0], nets[-1], first.nets[2], first.model]
    words += [f"{key}={value}" for key, value in params.items()]
    return first, " ".join(words) + "\n", lengths


def scalable(netlist):
    """Write each fixed-width instance as the scalable model with its w, as the schematic has it."""
    replace = {}
    for device in netlist.devices:
        match = FIXED_WIDTH.fullmatch(device.model)
        if not match or "w" in device.params:
            continue
        device.model = match[1]
        device.params = {"w": f"{match[2]}.{match[3]}", **device.params}
        words = [device.name, *device.nets, device.model] + [f"{k}={v}" for k, v in device.params.items()]
        replace[device.card] = " ".join(words) + "\n"
    return replace


def dummies(netlist):
    """Drop each device whose every terminal sits on one net.

    Such a device carries no current, and its own capacitances run from that net to itself,
    but every one is a full model evaluation at each step, and the core's 50 made its
    benches a fifth slower. Magic's capacitors are kept.
    """
    shorted = [device for device in netlist.devices if len(device.nets) > 1 and len(set(device.nets)) == 1]
    netlist.devices = [device for device in netlist.devices if device not in shorted]
    return {device.card: "" for device in shorted}


# joining

def join(text):
    netlist = parse(text)
    replace = dummies(netlist)
    dropped_dummies = len(replace)
    fixed_width = scalable(netlist)
    replace.update(fixed_width)
    widened = len(fixed_width)
    found = strings(netlist)
    if not replace and not found:
        return text, f"join_resistors: {netlist.name}, no {MODEL} string to join, copied unchanged"

    # one instance per string, at its first segment's place
    shares = {}
    for chain, nets in found:
        first, line, lengths = joined(chain, nets, netlist)
        replace.update({segment.card: "" for segment in chain})
        replace[first.card] = line

        along = 0.0
        for net, length in zip(nets[1:-1], lengths):
            along += length
            shares[net] = ((nets[0], 1 - along / sum(lengths)), (nets[-1], along / sum(lengths)))

    # Capacitors on inner nets go to the string's ends by their position along it. A share that
    # would land on one net at both sides is spread over the cap's other shares to keep the total,
    # and only a cap with no other share (a string closed on itself) is dropped.
    moved = {}
    moved_farads = dropped = 0.0
    first_moved = None
    for capacitor in netlist.capacitors:
        if not any(net in shares for net in capacitor.nets):
            continue
        replace[capacitor.card] = ""
        first_moved = capacitor.card if first_moved is None else first_moved
        moved_farads += capacitor.farads
        one_side, other_side = (shares.get(net, ((net, 1.0),)) for net in capacitor.nets)
        pairs = [(one, other, one_weight * other_weight) for one, one_weight in one_side
                 for other, other_weight in other_side if one != other and one_weight * other_weight]
        spread = sum(weight for _, _, weight in pairs)
        if not spread:
            dropped += capacitor.farads
        for one, other, weight in pairs:
            merged = moved.setdefault(frozenset((one, other)), [one, other, 0.0])
            merged[2] += capacitor.farads * weight / spread

    # merged per pair of nets, under names of their own
    taken = {device.name.lower() for device in netlist.devices} | {cap.name.lower() for cap in netlist.capacitors}
    names = (f"Cjoin{index}" for index in itertools.count() if f"cjoin{index}" not in taken)
    if first_moved is not None:
        replace[first_moved] = "".join(f"{next(names)} {one} {other} {farads:.9g}\n"
                                       for one, other, farads in moved.values())
    out = "".join(replace.get(index, card.text) for index, card in enumerate(netlist.cards))

    # check the result reads back with every farad accounted for
    total_in = sum(capacitor.farads for capacitor in netlist.capacitors)
    total_out = sum(capacitor.farads for capacitor in parse(out).capacitors)
    if abs(total_out + dropped - total_in) > 1e-8 * total_in:
        raise JoinError(f"capacitance {total_in * 1e15:.4f} fF in but {(total_out + dropped) * 1e15:.4f} fF out")

    segments = sum(len(chain) for chain, _ in found)
    instances = "1 instance" if len(found) == 1 else f"{len(found)} instances"
    summary = (f"join_resistors: {netlist.name}, {segments} {MODEL} segments into {instances}, "
               f"{moved_farads * 1e15:.1f} fF moved, ")
    if dropped:
        summary += (f"{dropped * 1e15:.3g} fF dropped inside closed strings, total capacitance "
                    f"{total_in * 1e15:.1f} fF in and {total_out * 1e15:.1f} fF out")
    else:
        summary += f"total capacitance kept ({total_out * 1e15:.1f} fF)"
    if widened:
        summary += f", {widened} fixed-width {MODEL} written as the scalable model"
    if dropped_dummies:
        summary += f", {dropped_dummies} dummies dropped"
    return out, summary


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=pathlib.Path, help="Magic's flat extracted netlist")
    parser.add_argument("out", type=pathlib.Path)
    args = parser.parse_args()
    try:
        text, summary = join(args.netlist.read_text())
    except JoinError as error:
        sys.exit(f"join_resistors: {args.netlist}: {error}")
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(summary)


if __name__ == "__main__":
    main()

"""Threshold mismatch on every transistor of a subcircuit, from a seeded generator."""

from dataclasses import dataclass

import numpy as np

from corvale.errors import MeasurementError

__all__ = ["Cell", "read_cells", "mismatched", "draw"]

TRANSISTOR_MODELS = ("nmos_lvt", "pmos_lvt")


@dataclass
class Cell:
    name: str
    ports: list
    lines: list


def read_cells(texts):
    """Subcircuit definitions of SPICE texts, by lower-case name; a later definition wins."""
    cells, current = {}, None
    for text in texts:
        for number, line in enumerate(text.replace("\n+", " ").splitlines(), 1):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            head = words[0].lower()
            if head == ".subckt":
                if current is not None:
                    raise MeasurementError(f"line {number}: a .subckt inside .subckt {current.name}")
                if len(words) < 2:
                    raise MeasurementError(f"line {number}: a .subckt line has no name")
                ports = [word for word in words[2:] if "=" not in word]
                current = Cell(words[1].lower(), ports, [])
            elif head == ".ends":
                if current is None:
                    raise MeasurementError(f"line {number}: .ends without .subckt")
                cells[current.name] = current
                current = None
            elif current is not None:
                current.lines.append(line.strip())
    if current is not None:
        raise MeasurementError(f".subckt {current.name} has no .ends")
    return cells


def _is_transistor(words):
    return words[0][0].lower() == "n" and any(word.lower() in TRANSISTOR_MODELS for word in words[1:])


def draw(seed, sigma):
    """A generator of threshold offsets in volts, normal with the given sigma, from numpy's seeded PCG64."""
    if not sigma > 0:
        raise MeasurementError(f"sigma must be above zero, not {sigma}")
    generator = np.random.default_rng(seed)
    return lambda: float(generator.normal(0.0, sigma))


def mismatched(cells, top, offset):
    """Text of subcircuit top in which every instance has its own copy of its cell, and every
    transistor below top carries delvtrand from offset(), in netlist order.

    Returns the text and a list of (instance path, device, offset). top keeps its name and ports,
    and each copy is named after its cell and instance path (dl_element_xe3).
    """
    top = top.lower()
    if top not in cells:
        raise MeasurementError(f"subcircuit {top} is not defined")
    written, offsets = [], []

    def copy(cell_name, new_name, path, stack):
        if cell_name not in cells:
            raise MeasurementError(f"subcircuit {cell_name} is used but not defined")
        if cell_name in stack:
            raise MeasurementError(f"subcircuit {cell_name} instantiates itself")
        cell = cells[cell_name]
        body = []
        for line in cell.lines:
            words = line.split()
            head = words[0].lower()
            if head[0] == "x":
                names = [word for word in words[1:] if "=" not in word]
                if len(names) < 2:
                    raise MeasurementError(f"instance {words[0]} in {cell_name} names no subcircuit or no node")
                child = names[-1].lower()
                child_new = f"{child}_{'_'.join(path + (words[0].lower(),))}"
                instance_ports = len(names) - 1
                if child in cells and len(cells[child].ports) != instance_ports:
                    raise MeasurementError(f"instance {words[0]} in {cell_name} has {instance_ports} nodes, "
                                           f"{child} has {len(cells[child].ports)} ports")
                copy(child, child_new, path + (words[0].lower(),), stack + (cell_name,))
                position = len(words) - 1 - words[::-1].index(names[-1])
                words[position] = child_new
                body.append(" ".join(words))
            elif _is_transistor(words):
                if any(word.lower().startswith("delvtrand=") for word in words):
                    raise MeasurementError(f"device {words[0]} in {cell_name} already sets delvtrand")
                value = offset()
                offsets.append(("/".join(path) or top, words[0], value))
                body.append(f"{line} delvtrand={value:.6e}")
            else:
                body.append(line)
        written.append("\n".join([f".subckt {new_name} {' '.join(cell.ports)}", *body, ".ends"]))

    copy(top, top, (), ())
    return "\n\n".join(reversed(written)) + "\n", offsets

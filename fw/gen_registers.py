#!/usr/bin/env python3
"""Write the C register header from the register table."""

import argparse
import os
import re
import sys
import tempfile
import tomllib

COMMAND = "python3 fw/gen_registers.py fw/registers.toml -o fw/corvale_regs.h"
NAME = re.compile(r"[a-z][a-z0-9_]*\Z")


class TableError(Exception):
    pass


def _integer(entry, key, where):
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, int):
        raise TableError(f"{where}: '{key}' must be an integer")
    return value


def _name(entry, where):
    name = entry.get("name")
    if not isinstance(name, str) or not NAME.match(name):
        raise TableError(f"{where}: 'name' must be a lower-case identifier")
    return name


def check(table):
    """Return the registers of a parsed table, raising TableError on any fault."""
    width = _integer(table, "width", "table")
    address_bits = _integer(table, "address_bits", "table")
    if not 1 <= width <= 32 or not 1 <= address_bits <= 8:
        raise TableError("table: width must be 1 to 32 and address_bits 1 to 8")

    registers = table.get("register")
    if not isinstance(registers, list) or not registers:
        raise TableError("table: no [[register]] entries")

    names, addresses = set(), set()
    for register in registers:
        if not isinstance(register, dict):
            raise TableError("table: every register must be a table")
        name = _name(register, "register")
        where = f"register {name}"
        if name in names:
            raise TableError(f"{where}: name used twice")
        names.add(name)

        address = _integer(register, "address", where)
        if not 0 <= address < 1 << address_bits:
            raise TableError(f"{where}: address {address:#x} needs more than {address_bits} bits")
        if address in addresses:
            raise TableError(f"{where}: address {address:#x} used twice")
        addresses.add(address)

        fields = register.get("fields")
        if not isinstance(fields, list) or not fields:
            raise TableError(f"{where}: no fields")
        used = 0
        field_names = set()
        for field in fields:
            if not isinstance(field, dict):
                raise TableError(f"{where}: every field must be a table")
            field_name = _name(field, where)
            at = f"{where} field {field_name}"
            if field_name in field_names:
                raise TableError(f"{at}: name used twice")
            field_names.add(field_name)

            lsb = _integer(field, "lsb", at)
            bits = _integer(field, "width", at)
            if lsb < 0 or bits < 1 or lsb + bits > width:
                raise TableError(f"{at}: bits {lsb + bits - 1}:{lsb} outside a {width}-bit register")
            mask = ((1 << bits) - 1) << lsb
            if used & mask:
                raise TableError(f"{at}: overlaps another field")
            used |= mask

            if any(key in field for key in ("min", "max", "step")):
                low = _integer(field, "min", at)
                high = _integer(field, "max", at)
                step = _integer(field, "step", at)
                if not 0 <= low <= high < 1 << bits or step < 1 or (high - low) % step:
                    raise TableError(f"{at}: range {low} to {high} in steps of {step} does not fit")
            if "note" in field and not isinstance(field["note"], str):
                raise TableError(f"{at}: 'note' must be a string")
    return registers


def render(registers):
    lines = [
        f"/* Generated from fw/registers.toml by {COMMAND}; do not edit. */",
        "#ifndef CORVALE_REGS_H",
        "#define CORVALE_REGS_H",
    ]
    for register in sorted(registers, key=lambda entry: entry["address"]):
        prefix = "CORVALE_" + register["name"].upper()
        lines += ["", f"/* {register['name'].upper()} */",
                  f"#define {prefix}_ADDR 0x{register['address']:x}u"]
        for field in sorted(register["fields"], key=lambda entry: entry["lsb"]):
            name = f"{prefix}_{field['name'].upper()}"
            mask = ((1 << field["width"]) - 1) << field["lsb"]
            note = f"  /* {field['note']} */" if "note" in field else ""
            lines.append(f"#define {name}_SHIFT {field['lsb']}u")
            lines.append(f"#define {name}_MASK 0x{mask:04x}u{note}")
            if "min" in field:
                lines.append(f"#define {name}_MIN {field['min']}u")
                lines.append(f"#define {name}_MAX {field['max']}u")
                lines.append(f"#define {name}_STEP {field['step']}u")
    lines += ["", "#endif"]
    return "\n".join(lines) + "\n"


def generate(table_path):
    try:
        with open(table_path, "rb") as handle:
            table = tomllib.load(handle)
    except OSError as error:
        raise TableError(f"cannot read {table_path}: {error.strerror}") from error
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{table_path}: {error}") from error
    return render(check(table))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table")
    parser.add_argument("-o", "--output", help="header to write (standard output if left out)")
    arguments = parser.parse_args(argv)

    try:
        text = generate(arguments.table)
    except TableError as error:
        print(f"gen_registers: {error}", file=sys.stderr)
        return 1

    if arguments.output is None:
        sys.stdout.write(text)
        return 0

    # Write beside the target and rename, so a failed run leaves the old header whole
    folder = os.path.dirname(os.path.abspath(arguments.output))
    with tempfile.NamedTemporaryFile("w", dir=folder, delete=False, suffix=".tmp") as handle:
        handle.write(text)
    os.replace(handle.name, arguments.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ------------------------------------------------------------------
# verilog.py : Verilog cell models from the typical Liberty
# ------------------------------------------------------------------

from __future__ import annotations

import argparse
import os
import sys
import tempfile
from pathlib import Path

from tiguard.liberty import LOADS, PULSE_LOADS, SLEWS, Function, LibertyError, pulse_arcs, read

GENERATOR    = "python3 -m tiguard.verilog"
SLEW_POINTS  = 7
LOAD_POINTS  = (len(PULSE_LOADS), len(LOADS))
SEQUENTIAL   = ("ff", "latch", "ff_bank", "latch_bank")
PULSE        = "rise_triggered_high_pulse"
PULSE_TABLES = (("combinational_rise", "cell_rise"), ("combinational_fall", "cell_fall"))
CENTRE_SLEW  = SLEWS[SLEW_POINTS // 2]
RULE         = "// " + "-" * 66


# ---- pins --------------------------------------------------------

def ports(cell):
    outputs, inputs = [], []
    for pin in cell.all("pin"):
        direction = pin.attrs.get("direction")
        if direction == "output":
            outputs.append(pin)
        elif direction == "input":
            inputs.append(pin)
        elif direction != "internal":
            raise LibertyError(f"pin {pin.name} has direction "
                               f"{direction!r}, expected input or output")
    return outputs, inputs


def logic(pin, inputs):
    text = pin.attrs.get("function")
    if text is None:
        raise LibertyError(f"output {pin.name} has no function")
    if "three_state" in pin.attrs:
        raise LibertyError(f"output {pin.name} is three-state, which the "
                           "model does not cover")

    try:
        function = Function(text if isinstance(text, str) else f"{text:g}")
    except LibertyError as error:
        raise LibertyError(f"output {pin.name}: {error}") from None
    unknown = [name for name in function.inputs() if name not in inputs]
    if unknown:
        raise LibertyError(f"function {text!r} of output {pin.name} uses "
                           f"{', '.join(unknown)}, not among the input pins")
    return function


# ---- delays ------------------------------------------------------

def centre_delay(pin, timing, kind):
    where = f"pin {pin.name}: table {kind}"
    if timing.find(kind) is None:
        raise LibertyError(f"{where}: missing from the timing group on "
                           f"line {timing.line}")

    try:
        table = timing.table(kind)
    except LibertyError as error:
        raise LibertyError(f"{where}: {error}") from None
    if table.shape[0] != SLEW_POINTS or table.shape[1] not in LOAD_POINTS:
        shapes = " or ".join(f"{SLEW_POINTS}x{loads}" for loads in LOAD_POINTS)
        raise LibertyError(f"{where}: shape {table.shape[0]}x"
                           f"{table.shape[1]}, expected {shapes}")
    return table[SLEW_POINTS // 2, table.shape[1] // 2]


def related_pins(pin, timing, inputs):
    related = str(timing.attrs.get("related_pin", "")).split()
    if not related:
        raise LibertyError(f"pin {pin.name}: timing group on line "
                           f"{timing.line} has no related_pin")
    for name in related:
        if name not in inputs:
            raise LibertyError(f"pin {pin.name}: related pin {name} "
                               "is not an input")
    return related


def paths(pin, inputs):
    # A state-holding output may split an arc by its when: the rise delay
    # then comes from the group with the rise table, the fall from the other.
    delays = {}
    for timing in pin.all("timing"):
        related = related_pins(pin, timing, inputs)
        for kind in ("cell_rise", "cell_fall"):
            if timing.find(kind) is None:
                continue
            value = centre_delay(pin, timing, kind)
            for name in related:
                found = delays.setdefault(name, {})
                if kind in found:
                    raise LibertyError(f"pin {pin.name}: two {kind} tables "
                                       f"from {name}")
                found[kind] = value
    lines = []
    for name, found in delays.items():
        for kind in ("cell_rise", "cell_fall"):
            if kind not in found:
                raise LibertyError(f"pin {pin.name}: table {kind}: missing "
                                   f"from every timing group of {name}")
        lines.append(f"    ({name} => {pin.name}) = "
                     f"({found['cell_rise']:.4f}, {found['cell_fall']:.4f});")
    return lines


# ---- constraints -------------------------------------------------

def nearest(index, slew):
    return min(range(len(index)),
               key=lambda position: (abs(index[position] - slew), position))


def constraint_entry(pin, timing, kind):
    # Constraints and widths are read at the transitions nearest the 0.3294 ns
    # slew of the centre delay entry (0.51636 ns on the kit's constraint
    # index), so every figure of a model belongs to one operating point.
    where = (f"pin {pin.name}: {timing.attrs.get('timing_type')} table "
             f"{kind} on line {timing.line}")
    group = timing.find(kind)
    if group is None:
        raise LibertyError(f"{where}: missing")
    try:
        table = timing.table(kind)
        rows = group.index("index_1")
        columns = group.index("index_2") if any(key == "index_2" for key, _ in group.complex) else None
    except LibertyError as error:
        raise LibertyError(f"{where}: {error}") from None

    if columns is not None:
        if table.shape != (len(rows), len(columns)):
            raise LibertyError(f"{where}: shape {table.shape[0]}x{table.shape[1]}, "
                               f"expected {len(rows)}x{len(columns)} by its index")
        return table[nearest(rows, CENTRE_SLEW), nearest(columns, CENTRE_SLEW)]
    if table.shape != (1, len(rows)):
        raise LibertyError(f"{where}: shape {table.shape[0]}x{table.shape[1]}, "
                           f"expected one row of {len(rows)} by its index")
    return table[0, nearest(rows, CENTRE_SLEW)]


def constraint_group(pin, kind, related):
    found = [timing for timing in pin.all("timing")
             if timing.attrs.get("timing_type") == kind
             and str(timing.attrs.get("related_pin", "")).split() == [related]]
    if not found:
        raise LibertyError(f"pin {pin.name} has no {kind} timing group "
                           f"related to {related}")
    if len(found) > 1:
        raise LibertyError(f"pin {pin.name} has {len(found)} {kind} timing "
                           f"groups related to {related}")
    return found[0]


def widths(pin):
    found = [timing for timing in pin.all("timing")
             if timing.attrs.get("timing_type") == "min_pulse_width"]
    if not found:
        return []
    if len(found) > 1:
        raise LibertyError(f"pin {pin.name} has {len(found)} min_pulse_width "
                           "timing groups")
    timing = found[0]
    related = str(timing.attrs.get("related_pin", "")).split()
    if related != [pin.name]:
        raise LibertyError(f"pin {pin.name}: min_pulse_width timing group on "
                           f"line {timing.line} is related to "
                           f"{' '.join(related) or 'no pin'}, not {pin.name}")

    lines = []
    for kind, edge, phase in (("rise_constraint", "posedge", "high"),
                              ("fall_constraint", "negedge", "low")):
        if timing.find(kind) is None:
            continue
        value = constraint_entry(pin, timing, kind)
        if not value > 0:
            raise LibertyError(f"pin {pin.name}: least {phase} width "
                               f"{value:.4f} ns is not positive")
        lines.append(f"    $width({edge} {pin.name}, {value:.4f});")
    if not lines:
        raise LibertyError(f"pin {pin.name}: min_pulse_width timing group on "
                           f"line {timing.line} has no constraint table")
    return lines


# ---- state and pulse models --------------------------------------

def statetable_model(table, pin, inputs):
    names = str(table.args[0]).split() if table.args else []
    node = str(table.args[1]).strip() if len(table.args) > 1 else ""
    if names != inputs or not node:
        raise LibertyError(f"statetable ({', '.join(map(str, table.args))}) "
                           f"must list the inputs {' '.join(inputs)} and one node")
    if pin.attrs.get("internal_node") != node:
        raise LibertyError(f"output {pin.name} is not driven by node {node}")

    width = len(inputs)
    seen = set()
    lines = [f"  reg {node};", "",
             f"  always @({' or '.join(inputs)})",
             f"    case ({{{', '.join(inputs)}}})"]
    for row in str(table.attrs.get("table", "")).split(","):
        fields = [field.split() for field in row.split(":")]
        if len(fields) != 3 or len(fields[0]) != width or fields[1] != ["-"] \
                or len(fields[2]) != 1 or fields[2][0] not in ("L", "H", "N"):
            raise LibertyError(f"statetable row {row.strip()!r} is not "
                               "'inputs : - : L, H or N'")
        if any(level not in ("L", "H") for level in fields[0]):
            raise LibertyError(f"statetable row {row.strip()!r} has an "
                               "input that is not L or H")
        bits = "".join("1" if level == "H" else "0" for level in fields[0])
        if bits in seen:
            raise LibertyError(f"statetable has two rows for inputs "
                               f"{' '.join(fields[0])}")
        seen.add(bits)
        if fields[2][0] == "N":
            continue
        value = "1'b1" if fields[2][0] == "H" else "1'b0"
        lines.append(f"      {width}'b{bits}: {node} = {value};")
    missing = [" ".join("H" if bit == "1" else "L" for bit in f"{state:0{width}b}")
               for state in range(2 ** width) if f"{state:0{width}b}" not in seen]
    if missing:
        raise LibertyError(f"statetable has no row for inputs {', '.join(missing)}")
    lines += ["    endcase", "", f"  assign {pin.name} = {node};"]
    return lines


def pulse_model(pin, inputs):
    # The pulse rises after the rise delay and falls after the fall delay,
    # both from the rising trigger, at the centre of the tables.
    related = {tuple(related_pins(pin, timing, inputs)) for timing in pin.all("timing")}
    if len(related) != 1 or len(next(iter(related))) != 1:
        named = ", ".join(" ".join(names) for names in sorted(related)) or "none"
        raise LibertyError(f"pulse output {pin.name} needs one trigger pin; its timing groups name {named}")
    (trigger,), = related
    arcs = pulse_arcs(pin, trigger, f"pulse output {pin.name}")
    delays = [centre_delay(pin, arcs[kind], table) for kind, table in PULSE_TABLES]
    rise, fall = delays
    if not 0 < rise < fall:
        raise LibertyError(f"pulse output {pin.name} falls at {fall:.4f} ns, "
                           f"not after it rises at {rise:.4f} ns")

    state = f"{pin.name}_pulse"
    lines = [f"  reg {state};", "", f"  initial {state} = 1'b0;", "",
             f"  always @(posedge {trigger}) begin",
             f"    {state} <= #({rise:.4f}) 1'b1;",
             f"    {state} <= #({fall:.4f}) 1'b0;",
             "  end", "", f"  assign {pin.name} = {state};"]
    # The path repeats both delays from the trigger, so a simulator that
    # applies specify paths waits no longer than the model already does.
    return lines, [f"    (posedge {trigger} => ({pin.name} : {trigger})) = "
                   f"({rise:.4f}, {fall:.4f});"]


# ---- latch model -------------------------------------------------

def latch_pin(latch, attribute, inputs):
    text = latch.attrs.get(attribute)
    name = text.strip() if isinstance(text, str) else ""
    if name not in inputs:
        raise LibertyError(f"latch ({', '.join(map(str, latch.args))}) "
                           f"{attribute} {text!r} is not a single input pin")
    return name


def latch_paths(pin, data, enable):
    found = {}
    for timing in pin.all("timing"):
        related = str(timing.attrs.get("related_pin", "")).split()
        kind = timing.attrs.get("timing_type", "combinational")
        if (related, kind) not in (([data], "combinational"), ([enable], "rising_edge")):
            raise LibertyError(f"latch output {pin.name}: timing group on line "
                               f"{timing.line} is {kind} from "
                               f"{' '.join(related) or 'no pin'}, expected "
                               f"combinational from {data} or rising_edge "
                               f"from {enable}")
        if related[0] in found:
            raise LibertyError(f"latch output {pin.name} has two timing "
                               f"groups from {related[0]}")
        found[related[0]] = timing

    delays = {}
    for name in (data, enable):
        if name not in found:
            raise LibertyError(f"latch output {pin.name} has no timing group "
                               f"from {name}")
        delays[name] = tuple(centre_delay(pin, found[name], kind)
                             for kind in ("cell_rise", "cell_fall"))

    # The path from D carries the whole Liberty delay, not the delay less the
    # setup. Icarus times a path from the input's own change and takes the
    # later of that and the internal delay, so a shortened path would come
    # out short by the setup.
    return [f"    ({data} => {pin.name}) = "
            f"({delays[data][0]:.4f}, {delays[data][1]:.4f});",
            f"    (posedge {enable} => ({pin.name} : {data})) = "
            f"({delays[enable][0]:.4f}, {delays[enable][1]:.4f});"]


def latch_model(latch, outputs, inputs):
    names = [str(name).strip() for name in latch.args]
    if len(names) != 2 or not all(names) or names[0] == names[1]:
        raise LibertyError(f"latch ({', '.join(names)}) needs two state names")
    state, inverse = names
    for attribute in ("clear", "preset", "clear_preset_var1", "clear_preset_var2"):
        if attribute in latch.attrs:
            raise LibertyError(f"latch ({state}, {inverse}) has a {attribute}, "
                               "which the model does not cover")
    by_name = {pin.name: pin for pin in inputs}
    enable = latch_pin(latch, "enable", by_name)
    data = latch_pin(latch, "data_in", by_name)
    if enable == data:
        raise LibertyError(f"latch ({state}, {inverse}) has {data} as both "
                           "enable and data_in")

    # constraints at the fall of the enable
    checks = {}
    for kind in ("setup_falling", "hold_falling"):
        timing = constraint_group(by_name[data], kind, enable)
        checks[kind] = [constraint_entry(by_name[data], timing, table)
                        for table in ("rise_constraint", "fall_constraint")]
    setup_rise, setup_fall = checks["setup_falling"]
    hold_rise, hold_fall = checks["hold_falling"]

    # D reaches the state only after its setup, so the model captures exactly
    # the D edges that timing analysis accepts. A negative setup adds no delay.
    delayed = f"{data}_setup"
    lines = [f"  reg {state};", f"  wire {delayed};", "",
             f"  assign #({max(setup_rise, 0.0):.4f}, {max(setup_fall, 0.0):.4f}) "
             f"{delayed} = {data};", "",
             f"  always @({delayed} or {enable})",
             f"    if ({enable}) {state} = {delayed};", ""]

    specify = []
    for pin in outputs:
        function = pin.attrs.get("function")
        function = function.strip() if isinstance(function, str) else function
        if function not in (state, inverse):
            raise LibertyError(f"output {pin.name} has function {function!r}, "
                               f"not the latch's {state} or {inverse}")
        for attribute in ("three_state", "pulse_clock"):
            if attribute in pin.attrs:
                raise LibertyError(f"latch output {pin.name} has {attribute}, "
                                   "which the model does not cover")
        value = state if function == state else f"~{state}"
        lines.append(f"  assign {pin.name} = {value};")
        specify += latch_paths(pin, data, enable)

    specify += [f"    $setuphold(negedge {enable}, posedge {data}, "
                f"{setup_rise:.4f}, {hold_rise:.4f});",
                f"    $setuphold(negedge {enable}, negedge {data}, "
                f"{setup_fall:.4f}, {hold_fall:.4f});"]
    return lines, specify


# ---- module text -------------------------------------------------

def body(cell):
    latches = cell.all("latch")
    for kind in SEQUENTIAL:
        if kind != "latch" and cell.find(kind) is not None:
            raise LibertyError(f"sequential cells other than a latch are not "
                               f"modelled ({kind} group found)")
    if len(latches) > 1:
        raise LibertyError(f"{len(latches)} latch groups found, the model "
                           "covers one")

    outputs, inputs = ports(cell)
    input_names = [pin.name for pin in inputs]

    tables = cell.all("statetable")
    if len(tables) > 1 or (tables and len(outputs) != 1):
        raise LibertyError("only one statetable driving one output is modelled")
    if latches and tables:
        raise LibertyError("a latch and a statetable in one cell are not modelled")

    width_checks = [line for pin in inputs for line in widths(pin)]
    if latches:
        assigns, specify = latch_model(latches[0], outputs, inputs)
        return ([pin.name for pin in outputs], input_names, assigns,
                specify + width_checks)

    assigns, specify = [], []
    for pin in outputs:
        if pin.attrs.get("pulse_clock") == PULSE:
            model, path = pulse_model(pin, input_names)
            assigns += model
            specify += path
            continue
        if "pulse_clock" in pin.attrs:
            raise LibertyError(f"output {pin.name} is a "
                               f"{pin.attrs['pulse_clock']}, which the model "
                               "does not cover")
        if tables:
            assigns += statetable_model(tables[0], pin, input_names)
        else:
            function = logic(pin, input_names)
            assigns.append(f"  assign {pin.name} = {function.verilog()};")
        specify += paths(pin, input_names)
    return [pin.name for pin in outputs], input_names, assigns, specify + width_checks


def module(cell, corner_name: str, generator: str) -> str:
    try:
        output_names, input_names, assigns, specify = body(cell)
    except LibertyError as error:
        raise LibertyError(f"cell {cell.name}: {error}") from None

    lines = [
        RULE,
        f"// {cell.name}.v : {cell.name} functional model with typical delays",
        RULE,
        f"// Generated by {generator} from {corner_name}; do not edit.",
        "",
        "`timescale 1ns / 1ps",
        "",
        f"module {cell.name} ({', '.join(output_names + input_names)});",
    ]

    # declarations
    if output_names:
        lines.append(f"  output {', '.join(output_names)};")
    if input_names:
        lines.append(f"  input  {', '.join(input_names)};")
    if output_names or input_names:
        lines.append("")

    # logic
    if assigns:
        lines += assigns + [""]

    lines += ["  specify", *specify, "  endspecify", "endmodule", ""]
    return "\n".join(lines)


# ---- command line ------------------------------------------------

def _stage(folder: Path, name: str, text: str) -> str:
    descriptor, temporary = tempfile.mkstemp(prefix=f".{name}.",
                                             suffix=".tmp", dir=folder)
    try:
        with os.fdopen(descriptor, "w", encoding="utf-8", newline="") as stream:
            stream.write(text)
    except BaseException:
        os.unlink(temporary)
        raise
    return temporary


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog=GENERATOR,
        description="Write a Verilog model for each cell of a typical-corner "
                    "Liberty library.")
    parser.add_argument("lib", type=Path, help="Liberty library to read")
    parser.add_argument("outdir", type=Path, help="folder for CELL.v files")
    parser.add_argument("cells", nargs="*", metavar="CELL",
                        help="cells to write (default: every cell)")
    args = parser.parse_args(argv)

    try:
        library = read(args.lib)
    except LibertyError as error:
        print(f"tiguard.verilog: error: {error}", file=sys.stderr)
        return 1

    # every module is built before any file is written
    names = args.cells or [cell.name for cell in library.all("cell")]
    texts = {}
    for name in names:
        try:
            cell = library.find("cell", name)
            if cell is None:
                raise LibertyError(f"cell {name} is not in {args.lib}")
            texts[name] = module(cell, library.name, GENERATOR)
        except LibertyError as error:
            print(f"tiguard.verilog: error: {error}", file=sys.stderr)
            return 1
    if not texts:
        print(f"tiguard.verilog: error: {args.lib} has no cells",
              file=sys.stderr)
        return 1

    # Stage every file first and rename only when all are written, so a
    # full disk or a bad folder leaves no half-written model behind.
    staged = []
    try:
        args.outdir.mkdir(parents=True, exist_ok=True)
        for name, text in texts.items():
            staged.append((_stage(args.outdir, name, text),
                           args.outdir / f"{name}.v"))
        for temporary, target in staged:
            os.replace(temporary, target)
    except OSError as error:
        for temporary, _ in staged:
            if os.path.exists(temporary):
                os.unlink(temporary)
        print(f"tiguard.verilog: error: {args.outdir}: {error}",
              file=sys.stderr)
        return 1

    print(f"wrote {len(texts)} model(s) to {args.outdir}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

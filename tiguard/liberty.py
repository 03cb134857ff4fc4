# ------------------------------------------------------------------
# liberty.py : Liberty reader, writer and boolean functions
# ------------------------------------------------------------------

from __future__ import annotations

import itertools
import re
from pathlib import Path

import numpy as np

SLEWS       = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS       = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
PULSE_LOADS = LOADS[:5]
CONSTRAINT_SLEWS = (0.0186, 0.51636, 1.263, 2.5074)
CONSTRAINT_TEMPLATE = "CONSTRAINT_4x4"
WIDTH_TEMPLATE      = "mpw_CONSTRAINT_4x4"
GENERATOR   = "python3 -m tiguard.char"


class LibertyError(Exception):
    pass


# ---- groups ------------------------------------------------------

class Group:
    def __init__(self, kind, args, line=0):
        self.kind    = kind
        self.args    = list(args)
        self.line    = line
        self.attrs   = {}
        self.complex = []
        self.groups  = []

    def __repr__(self):
        return f"Group({self.kind!r}, {self.args!r}, line {self.line})"

    @property
    def name(self):
        return self.args[0] if self.args else ""

    def find(self, kind, name=None):
        for group in self.groups:
            if group.kind == kind and (name is None or group.name == name):
                return group
        return None

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def table(self, kind):
        group = self.find(kind)
        if group is None:
            raise LibertyError(f"line {self.line}: {self.kind} ({self.name}) "
                               f"has no {kind} table")

        found = [args for name, args in group.complex if name == "values"]
        if len(found) != 1:
            raise LibertyError(f"line {group.line}: {kind} table has "
                               f"{len(found)} values attributes, expected one")

        rows = []
        for text in found[0]:
            try:
                rows.append([float(entry) for entry in text.split(",")])
            except ValueError:
                raise LibertyError(f"line {group.line}: {kind} table row "
                                   f"{text!r} is not a list of numbers") from None
        if not rows or any(len(row) != len(rows[0]) for row in rows):
            raise LibertyError(f"line {group.line}: {kind} table rows are "
                               "empty or of unequal length")
        return np.array(rows, dtype=float)

    def index(self, name):
        # one index_1 or index_2 line of a table group, as numbers
        found = [args for key, args in self.complex if key == name]
        if len(found) != 1 or len(found[0]) != 1:
            raise LibertyError(f"{self.kind} table on line {self.line} has no single {name}")
        try:
            return np.array([float(entry) for entry in str(found[0][0]).split(",")])
        except ValueError:
            raise LibertyError(f"{self.kind} table on line {self.line}: "
                               f"{name} {found[0][0]!r} is not a list of numbers") from None


# ---- tokens ------------------------------------------------------

_TOKEN = re.compile(r"""
      (?P<space>    \s+ )
    | (?P<comment>  /\*.*?\*/ )
    | (?P<open>     /\* )
    | (?P<continue> \\[ \t]*\r?\n )
    | (?P<string>   "[^"]*" )
    | (?P<quote>    " )
    | (?P<punct>    [(){}:;,] )
    | (?P<word>     (?:[^\s(){}:;,"\\/]|/(?!\*))+ )
    | (?P<bad>      . )
""", re.VERBOSE | re.DOTALL)

_CONTINUATION = re.compile(r"\\[ \t]*\r?\n")
_NUMBER       = re.compile(r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?")


def _tokens(text):
    tokens = []
    line = 1
    for match in _TOKEN.finditer(text):
        kind, value = match.lastgroup, match.group()

        if kind == "open":
            raise LibertyError(f"line {line}: comment is not closed")
        if kind == "quote":
            raise LibertyError(f"line {line}: quoted string is not closed")
        if kind == "bad":
            raise LibertyError(f"line {line}: unexpected character {value!r}")

        if kind == "string":
            tokens.append(("string", _CONTINUATION.sub("", value[1:-1]), line))
        elif kind in ("punct", "word"):
            tokens.append((value if kind == "punct" else "word", value, line))
        line += value.count("\n")

    tokens.append(("end", "", line))
    return tokens


# ---- statements --------------------------------------------------

class _Parser:
    def __init__(self, tokens):
        self.tokens   = tokens
        self.position = 0

    def peek(self):
        return self.tokens[self.position]

    def take(self):
        token = self.tokens[self.position]
        if token[0] != "end":
            self.position += 1
        return token

    def fail(self, token, message):
        found = "end of text" if token[0] == "end" else repr(token[1])
        raise LibertyError(f"line {token[2]}: {message}, found {found}")

    def expect(self, kind, message):
        token = self.take()
        if token[0] != kind:
            self.fail(token, message)
        return token

    def value(self, name):
        token = self.take()
        if token[0] == "string":
            return token[1]
        if token[0] != "word":
            self.fail(token, f"attribute {name} has no value")
        if _NUMBER.fullmatch(token[1]):
            return float(token[1])
        return token[1]

    def arguments(self, name):
        self.expect("(", f"expected '(' after {name}")
        args = []
        if self.peek()[0] == ")":
            self.take()
            return args
        while True:
            token = self.take()
            if token[0] not in ("word", "string"):
                self.fail(token, f"expected an argument of {name}")
            args.append(token[1])

            token = self.take()
            if token[0] == ")":
                return args
            if token[0] != ",":
                self.fail(token, f"expected ',' or ')' in the arguments "
                                 f"of {name}")

    # A statement may leave out its semicolon only when it is the last one
    # before the closing brace of its group.
    def end_of_statement(self, name):
        token = self.peek()
        if token[0] == ";":
            self.take()
        elif token[0] != "}":
            self.fail(token, f"expected ';' after {name}")

    def body(self, group):
        while True:
            token = self.peek()
            if token[0] == "}":
                self.take()
                return
            if token[0] == "end":
                raise LibertyError(f"line {token[2]}: end of text inside "
                                   f"{group.kind} ({group.name}) opened on "
                                   f"line {group.line}, missing '}}'")
            if token[0] == ";":
                self.take()
                continue
            self.statement(group)

    def group(self, name, line):
        group = Group(name, self.arguments(name), line)
        self.expect("{", f"expected '{{' after {name} (...)")
        self.body(group)
        return group

    def statement(self, parent):
        token = self.expect("word", "expected an attribute or group name")
        name, line = token[1], token[2]

        following = self.peek()
        if following[0] == ":":
            self.take()
            parent.attrs[name] = self.value(name)
            self.end_of_statement(name)
        elif following[0] == "(":
            args = self.arguments(name)
            if self.peek()[0] == "{":
                self.take()
                group = Group(name, args, line)
                self.body(group)
                parent.groups.append(group)
            else:
                parent.complex.append((name, args))
                self.end_of_statement(name)
        else:
            self.fail(following, f"statement {name} has neither ':' nor '('")

    def library(self):
        token = self.peek()
        if token[0] == "end":
            raise LibertyError(f"line {token[2]}: empty text, no library group")
        if token[0] != "word" or token[1] != "library":
            self.fail(token, "expected a library group")
        self.take()

        top = self.group("library", token[2])
        rest = self.peek()
        if rest[0] != "end":
            self.fail(rest, "text after the library group")
        return top


def parse(text) -> Group:
    return _Parser(_tokens(text)).library()


def read(path) -> Group:
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: cannot read: {error}") from error

    try:
        return parse(text)
    except LibertyError as error:
        raise LibertyError(f"{path}: {error}") from None


# ---- pulse arcs --------------------------------------------------

# the timing type of each edge of a pulse, its sense and the other edge
PULSE_ARCS = {"combinational_rise": ("positive_unate", "fall"),
              "combinational_fall": ("negative_unate", "rise")}


def pulse_arcs(pin, trigger, owner):
    # A pulse's edges as two groups that follow the rise of the trigger alone,
    # each with its own edge's tables; owner names the pin in messages.
    arcs = {}
    for group in pin.all("timing"):
        if str(group.attrs.get("related_pin", "")).split() != [trigger]:
            continue
        kind, sense = group.attrs.get("timing_type"), group.attrs.get("timing_sense")
        where = f"{owner}: timing group from {trigger} on line {group.line}"
        if kind not in PULSE_ARCS:
            raise LibertyError(f"{where} is of type {kind}, not {' or '.join(PULSE_ARCS)}")
        wanted, other = PULSE_ARCS[kind]
        if sense != wanted:
            raise LibertyError(f"{where} is {kind} with timing_sense {sense}, not {wanted}")
        if kind in arcs:
            raise LibertyError(f"{where} is a second {kind} group, after line {arcs[kind].line}")
        for table in (f"cell_{other}", f"{other}_transition"):
            if group.find(table) is not None:
                raise LibertyError(f"{where} is {kind} but holds a {table} table")
        arcs[kind] = group
    for kind in PULSE_ARCS:
        if kind not in arcs:
            raise LibertyError(f"{owner} has no {kind} timing group from {trigger}")
    return arcs


# ---- boolean functions -------------------------------------------

_FUNCTION_TOKEN = re.compile(r"""
      (?P<space> \s+ )
    | (?P<name>  [A-Za-z_][A-Za-z0-9_]*(?:\[[0-9]+\])? )
    | (?P<const> [01](?![0-9A-Za-z_]) )
    | (?P<op>    [!'&*|+^()] )
    | (?P<bad>   . )
""", re.VERBOSE | re.DOTALL)

_OPERATORS = {"and": "&", "xor": "^", "or": "|"}


class Function:
    def __init__(self, text):
        if not isinstance(text, str):
            raise LibertyError(f"function {text!r} is not a string")
        self.text      = text
        self._tokens   = self._lex(text)
        self._position = 0

        self.tree = self._or()
        if self._peek() is not None:
            self._fail(f"unexpected {self._peek()[1]!r}")

    # tokens
    def _lex(self, text):
        tokens = []
        for match in _FUNCTION_TOKEN.finditer(text):
            kind = match.lastgroup
            if kind == "bad":
                raise LibertyError(f"function {text!r}: unexpected character "
                                   f"{match.group()!r}")
            if kind != "space":
                tokens.append((kind, match.group()))
        return tokens

    def _peek(self):
        if self._position < len(self._tokens):
            return self._tokens[self._position]
        return None

    def _take(self):
        token = self._peek()
        self._position += 1
        return token

    def _fail(self, message):
        raise LibertyError(f"function {self.text!r}: {message}")

    # precedence climbing, loosest first
    def _chain(self, kind, symbols, operand):
        terms = [operand()]
        while self._peek() in [("op", symbol) for symbol in symbols]:
            self._take()
            terms.append(operand())
        return terms[0] if len(terms) == 1 else (kind, terms)

    def _or(self):
        return self._chain("or", "|+", self._xor)

    def _xor(self):
        return self._chain("xor", "^", self._and)

    # Two operands side by side with no operator between them are ANDed.
    def _and(self):
        terms = [self._not()]
        while True:
            token = self._peek()
            if token in (("op", "&"), ("op", "*")):
                self._take()
            elif token is None or token[0] == "op" and token[1] not in "!(":
                break
            terms.append(self._not())
        return terms[0] if len(terms) == 1 else ("and", terms)

    def _not(self):
        if self._peek() == ("op", "!"):
            self._take()
            return ("not", self._not())

        node = self._primary()
        while self._peek() == ("op", "'"):
            self._take()
            node = ("not", node)
        return node

    def _primary(self):
        token = self._take()
        if token is None:
            self._fail("ends where an operand is expected")
        kind, text = token
        if kind == "name":
            return ("var", text)
        if kind == "const":
            return ("const", text == "1")
        if text == "(":
            node = self._or()
            if self._take() != ("op", ")"):
                self._fail("'(' is not closed")
            return node
        self._fail(f"unexpected {text!r} where an operand is expected")

    # queries
    def inputs(self):
        names = set()
        stack = [self.tree]
        while stack:
            node = stack.pop()
            if node[0] == "var":
                names.add(node[1])
            elif node[0] == "not":
                stack.append(node[1])
            elif node[0] != "const":
                stack.extend(node[1])
        return sorted(names)

    def evaluate(self, values) -> bool:
        def value(node):
            kind = node[0]
            if kind == "var":
                if node[1] not in values:
                    self._fail(f"no value given for {node[1]}")
                return bool(values[node[1]])
            if kind == "const":
                return node[1]
            if kind == "not":
                return not value(node[1])

            results = [value(term) for term in node[1]]
            if kind == "and":
                return all(results)
            if kind == "or":
                return any(results)
            return sum(results) % 2 == 1
        return value(self.tree)

    def verilog(self) -> str:
        def text(node):
            kind = node[0]
            if kind == "var":
                return node[1]
            if kind == "const":
                return "1'b1" if node[1] else "1'b0"

            if kind == "not":
                inner = text(node[1])
                return f"~{inner}" if node[1][0] in ("var", "const") else f"~({inner})"

            parts = []
            for term in node[1]:
                part = text(term)
                parts.append(f"({part})" if term[0] in _OPERATORS else part)
            return f" {_OPERATORS[kind]} ".join(parts)
        return text(self.tree)


# ---- writer ------------------------------------------------------

def condition(names, levels):
    return "&".join(name if level else f"!{name}" for name, level in zip(names, levels))


def output_edges(sense):
    # Output edge after the input rise and after the input fall.
    return ("rise", "fall") if sense == "positive_unate" else ("fall", "rise")


def number(value):
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def index_line(values):
    return ", ".join(number(value) for value in values)


def table_lines(kind, template, table, indent, indexes=(SLEWS, LOADS)):
    pad = " " * indent
    rows = [f'{pad}    "{index_line(row)}"' for row in table]
    lines = [f"{pad}{kind} ({template}) {{"]
    lines += [f'{pad}  index_{k} ("{index_line(index)}");' for k, index in enumerate(indexes, 1)]
    lines.append(f"{pad}  values ( \\")
    lines += [row + (", \\" if k < len(rows) - 1 else " \\") for k, row in enumerate(rows)]
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


def library_header(corner, library):
    lines = [
        f"library ({library}) {{",
        "  /* ------------------------------------------------------------------",
        f"     {library}.lib : tiguard cells at {corner.process}, {corner.vdd:g} V, {corner.temp:g} C",
        "     ------------------------------------------------------------------",
        f"     Generated by {GENERATOR} from the extracted netlists; do not edit. */",
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        f"  default_max_transition : {number(SLEWS[-1])};",
        "  input_threshold_pct_fall : 50;",
        "  input_threshold_pct_rise : 50;",
        "  output_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        "  slew_derate_from_library : 1;",
        "  slew_lower_threshold_pct_fall : 20;",
        "  slew_lower_threshold_pct_rise : 20;",
        "  slew_upper_threshold_pct_fall : 80;",
        "  slew_upper_threshold_pct_rise : 80;",
        "  nom_process : 1;",
        f"  nom_temperature : {corner.temp:g};",
        f"  nom_voltage : {corner.vdd:g};",
        f"  voltage_map (VDD, {corner.vdd:g});",
        "  voltage_map (VSS, 0);",
        f"  operating_conditions ({corner.name}) {{",
        "    process : 1;",
        f"    temperature : {corner.temp:g};",
        f"    voltage : {corner.vdd:g};",
        "  }",
        f"  default_operating_conditions : {corner.name};",
        "  lu_table_template (TIMING_DELAY_7x7ds1) {",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{index_line(SLEWS)}");',
        f'    index_2 ("{index_line(LOADS)}");',
        "  }",
    ]
    for loads in (LOADS, PULSE_LOADS):
        delay_template, power_template = template_names(loads)
        if loads is not LOADS:
            lines += [f"  lu_table_template ({delay_template}) {{",
                      "    variable_1 : input_net_transition;",
                      "    variable_2 : total_output_net_capacitance;",
                      f'    index_1 ("{index_line(SLEWS)}");',
                      f'    index_2 ("{index_line(loads)}");',
                      "  }"]
        lines += [f"  power_lut_template ({power_template}) {{",
                  "    variable_1 : input_transition_time;",
                  "    variable_2 : total_output_net_capacitance;",
                  f'    index_1 ("{index_line(SLEWS)}");',
                  f'    index_2 ("{index_line(loads)}");',
                  "  }"]
    lines += [f"  lu_table_template ({CONSTRAINT_TEMPLATE}) {{",
              "    variable_1 : constrained_pin_transition;",
              "    variable_2 : related_pin_transition;",
              f'    index_1 ("{index_line(CONSTRAINT_SLEWS)}");',
              f'    index_2 ("{index_line(CONSTRAINT_SLEWS)}");',
              "  }",
              f"  lu_table_template ({WIDTH_TEMPLATE}) {{",
              "    variable_1 : constrained_pin_transition;",
              f'    index_1 ("{index_line(CONSTRAINT_SLEWS)}");',
              "  }"]
    return lines


def template_names(loads):
    shape = f"7x{len(loads)}ds1"
    return f"TIMING_DELAY_{shape}", f"POWER_{shape}"


def state_node(spec, output):
    held = [name for name in spec.outputs if spec.kinds.get(name) == "next"]
    return "IQ" if len(held) == 1 else f"IQ_{output}"


def statetable_lines(spec, output):
    # One row per input state: a level where the inputs set it, N where the
    # node holds, and a row per present level where the node toggles.
    function = spec.functions[output]
    node = state_node(spec, output)
    rows = []
    for levels in itertools.product((0, 1), repeat=len(spec.inputs)):
        values = dict(zip(spec.inputs, levels))
        inputs = " ".join("H" if level else "L" for level in levels)
        after = [function.evaluate({**values, output: level}) for level in (0, 1)]
        if after[0] == after[1]:
            rows.append(f"{inputs} : - : {'H' if after[0] else 'L'}")
        elif after == [False, True]:
            rows.append(f"{inputs} : - : N")
        else:
            rows += [f"{inputs} : L : H", f"{inputs} : H : L"]
    lines = [f'    statetable ("{" ".join(spec.inputs)}", "{node}") {{', "      table : \"" + rows[0]]
    lines += [f"              {row}" for row in rows[1:]]
    for k in range(len(lines) - 1, 1, -1):
        lines[k - 1] += ", \\"
    lines[-1] += '";'
    lines.append("    }")
    return lines


def timing_lines(spec, arc, tables):
    delay_template, _ = template_names(spec.loads(arc.output))
    loads = spec.loads(arc.output)
    pieces = {edge: table_lines("cell_" + edge, delay_template, tables[edge, "delay"], 8, (SLEWS, loads))
              + table_lines(edge + "_transition", delay_template, tables[edge, "slew"], 8, (SLEWS, loads))
              for edge in ("rise", "fall")}
    start = ["      timing () {", f'        related_pin : "{arc.pin}";']
    # Both edges of a pulse follow the trigger's rise alone, so a timing tool
    # carries the clock through P without a second closing edge from its fall.
    if arc.kind == "pulse":
        return (start + ["        timing_sense : positive_unate;", "        timing_type : combinational_rise;"]
                + pieces["rise"] + ["      }"]
                + start + ["        timing_sense : negative_unate;", "        timing_type : combinational_fall;"]
                + pieces["fall"] + ["      }"])
    if arc.kind == "enable":
        return (start + ["        timing_sense : non_unate;", "        timing_type : rising_edge;"]
                + pieces["rise"] + pieces["fall"] + ["      }"])
    # A latch's data arc is one group, as its enable alone gates it.
    if arc.kind == "function" or (spec.latch and arc.output == spec.latch.output):
        return (start + [f"        timing_sense : {arc.sense};", "        timing_type : combinational;"]
                + pieces["rise"] + pieces["fall"] + ["      }"])
    lines = []
    for output_edge, states in zip(output_edges(arc.sense), (arc.states, arc.fall_states)):
        when = " | ".join(condition([name for name, _ in state], [level for _, level in state])
                          for state in states)
        lines += start + [f"        timing_sense : {arc.sense};", "        timing_type : combinational;",
                          f'        when : "{when}";'] + pieces[output_edge] + ["      }"]
    return lines


CONSTRAINT_TYPES = {"setup": "setup_falling", "hold": "hold_falling"}


def constraint_table_lines(kind, table, indent):
    # 4x4 by constrained and related transition, or one row by the pin's own
    if table.shape[0] > 1:
        return table_lines(kind, CONSTRAINT_TEMPLATE, table, indent, (CONSTRAINT_SLEWS, CONSTRAINT_SLEWS))
    return table_lines(kind, WIDTH_TEMPLATE, table, indent, (CONSTRAINT_SLEWS,))


def constraint_lines(pin, constraints):
    # Setup and hold of a data pin at the enable's fall, and the least widths
    # of a pin's own high and low phases.
    lines = []
    tables = {(check.kind, check.edge): (check, table) for check, table in constraints.items() if check.pin == pin}
    for kind in ("setup", "hold"):
        found = [tables[kind, edge] for edge in ("rise", "fall") if (kind, edge) in tables]
        if not found:
            continue
        lines += ["      timing () {", f'        related_pin : "{found[0][0].related}";',
                  f"        timing_type : {CONSTRAINT_TYPES[kind]};"]
        for check, table in found:
            lines += constraint_table_lines(f"{check.edge}_constraint", table, 8)
        lines.append("      }")
    widths = [tables[key] for key in (("width", "rise"), ("clock_high", "rise"), ("clock_low", "fall"))
              if key in tables]
    if widths:
        lines += ["      timing () {", f'        related_pin : "{pin}";', "        timing_type : min_pulse_width;"]
        for check, table in widths:
            lines += constraint_table_lines(f"{check.edge}_constraint", table, 8)
        lines.append("      }")
    return lines


def cell_lines(spec, result):
    lines = [f"  cell ({spec.name}) {{", f"    area : {number(spec.area)};"]
    if not spec.inputs and not spec.outputs:
        lines += ["    dont_touch : true;", "    dont_use : true;", "    is_filler_cell : true;"]
    lines += ["    pg_pin (VDD) {", "      pg_type : primary_power;", "      voltage_name : VDD;", "    }",
              "    pg_pin (VSS) {", "      pg_type : primary_ground;", "      voltage_name : VSS;", "    }"]
    if spec.inputs:
        leakage = result["leakage"]
        lines.append(f"    cell_leakage_power : {number(np.mean(list(leakage.values())))};")
        for levels in sorted(leakage):
            lines += ["    leakage_power () {",
                      f'      when : "{condition(spec.leakage_names(), levels)}";',
                      f"      value : {number(leakage[levels])};", "    }"]
    for output in spec.outputs:
        if spec.kinds.get(output) == "next" and not (spec.latch and spec.latch.output == output):
            lines += statetable_lines(spec, output)
    triggers = {spec.functions[output].text.strip() for output in spec.outputs
                if spec.kinds.get(output) == "pulse"}
    for pin in spec.inputs:
        rise, fall = result["capacitance"][pin]
        lines += [f"    pin ({pin}) {{", "      direction : input;"]
        if pin in triggers:
            lines.append("      clock : true;")
        lines += ["      related_power_pin : VDD;", "      related_ground_pin : VSS;",
                  f"      capacitance : {number((rise + fall) / 2)};",
                  f"      rise_capacitance : {number(rise)};",
                  f"      fall_capacitance : {number(fall)};"]
        lines += constraint_lines(pin, result.get("constraints", {}))
        lines.append("    }")
    for output in spec.outputs:
        kind = spec.kinds.get(output, "function")
        lines += [f"    pin ({output}) {{", "      direction : output;"]
        if kind == "function":
            lines.append(f'      function : "{spec.functions[output].text}";')
        elif spec.latch and spec.latch.output == output:
            lines.append(f'      function : "{latch_node(spec)}";')
        elif kind == "next":
            node = state_node(spec, output)
            lines += [f'      function : "{node}";', f'      internal_node : "{node}";']
        else:
            lines.append("      pulse_clock : rise_triggered_high_pulse;")
        lines += ["      related_power_pin : VDD;", "      related_ground_pin : VSS;",
                  f"      max_capacitance : {number(spec.loads(output)[-1])};"]
        for arc, tables in result["arcs"]:
            if arc.output == output:
                lines += timing_lines(spec, arc, tables)
        _, power_template = template_names(spec.loads(output))
        for arc, tables in result["arcs"]:
            if arc.output != output:
                continue
            lines += ["      internal_power () {", f'        related_pin : "{arc.pin}";']
            indexes = (SLEWS, spec.loads(output))
            lines += table_lines("rise_power", power_template, tables["rise", "energy"], 8, indexes)
            lines += table_lines("fall_power", power_template, tables["fall", "energy"], 8, indexes)
            lines.append("      }")
        lines.append("    }")
    if spec.latch:
        lines += ["    latch (IQ, IQN) {", f'      enable : "{spec.latch.enable}";',
                  f'      data_in : "{spec.latch.data}";', "    }"]
    lines.append("  }")
    return lines


def latch_node(spec):
    # IQ follows the data pin while enabled; an output that inverts it is IQN
    latch = spec.latch
    follows = spec.functions[latch.output].evaluate({latch.enable: 1, latch.data: 1, latch.output: 0})
    return "IQ" if follows else "IQN"


def library_text(corner, library, specs, results):
    lines = library_header(corner, library)
    for spec in specs:
        lines += cell_lines(spec, results[spec.name])
    lines.append("}")
    return "\n".join(lines) + "\n"

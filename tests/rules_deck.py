"""Reads the kit's KLayout and Magic DRC decks and finds the number each one states for a rule name.

The rule-table test uses it to hold grapl/rules.py to the decks that signoff runs. A deck that
can't be read or parsed raises DeckError, and a rule the deck lacks or states differently raises
RuleMismatch. Nothing here is ever skipped: every path ends in a value or an exception.
"""

import math
import re
from pathlib import Path

KIT = "sky130A"
KLAYOUT_DECK = "libs.tech/klayout/drc/sky130A_mr.drc"
MAGIC_DECK = "libs.tech/magic/sky130A.tech"

# values closer than this are equal
TOLERANCE_UM = 1e-6

# Where a deck states one name on several layers, the statement for the layer that our
# generator draws is picked by a layer name that must appear in it. For the Magic deck,
# standard-cell FETs (scnfet) get looser gate rules, but the lvt nFET has no standard-cell
# type, so the nfetlvt statement governs.
SELECT = {
    ("magic", "poly.1a"): "allpoly",
    ("magic", "poly.8"): "allfetsstd",
    ("magic", "diff/tap.2"): "allfetsstd",
    ("magic", "licon.11"): "nfetlvt",
    ("magic", "lvtn.4b"): "nfetlvt",
    ("magic", "hvtp.4"): "pfet",
}

# Magic checks these implant rules from device to device, not from the implant edge,
# so its number is the sum of the named rule and the gate enclosures on either side.
MEASURES = {
    "lvtn.3a": [(1, "lvtn.4b"), (1, "lvtn.3a")],
    "lvtn.3b": [(1, "lvtn.4b"), (1, "lvtn.3b")],
    "lvtn.9": [(1, "lvtn.4b"), (1, "lvtn.9"), (1, "hvtp.3")],
    "hvtp.4": [(1, "hvtp.3"), (1, "hvtp.4")],
}

RULE_NAME = r"[A-Za-z0-9_]+(?:[./][A-Za-z0-9_]+)+"


class DeckError(Exception):
    pass


class RuleMismatch(Exception):
    pass


def deck_paths(environ):
    root = environ.get("PDK_ROOT")
    if not root:
        raise DeckError("PDK_ROOT is not set")
    kit = Path(root) / KIT
    if not kit.is_dir():
        raise DeckError(f"PDK_ROOT={root} holds no {KIT}")
    return {"klayout": kit / KLAYOUT_DECK, "magic": kit / MAGIC_DECK}


def read_text(path):
    try:
        return Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise DeckError(f"can't read {path}: {error}") from error


def number(text, where):
    match = re.fullmatch(r"(\d+(?:\.\d*)?|\.\d+)(\.um)?", text.strip())
    if not match:
        raise DeckError(f"{where}: '{text.strip()}' is not a distance in um")
    return float(match.group(1))


def looks_numeric(text):
    return bool(re.match(r"[-+]?[\d.]", text.strip()))


def strip_strings(code):
    return re.sub(r"\"[^\"]*\"|'[^']*'", '""', code)


def call_arguments(code, start):
    """Top-level arguments of the call whose '(' is at code[start]."""
    depth, arguments, current = 0, [], ""
    for index in range(start, len(code)):
        char = code[index]
        if char == "(":
            depth += 1
            if depth == 1:
                continue
        elif char == ")":
            depth -= 1
            if depth == 0:
                arguments.append(current)
                return arguments
        elif char == "," and depth == 1:
            arguments.append(current)
            current = ""
            continue
        current += char
    raise DeckError(f"unclosed call in: {code.strip()}")


# KLayout deck

CHECK_ARGUMENT = {
    "width": 0,
    "space": 0,
    "notch": 0,
    "isolated": 0,
    "separation": 1,
    "enclosing": 1,
    "enclosed": 1,
    "overlap": 1,
}


class KLayoutDeck:
    def __init__(self, path):
        self.path = path
        self.lines = read_text(path).splitlines()
        self.outputs = {}
        self.assignments = []

        for line_number, code in enumerate(self.lines, 1):
            if code.lstrip().startswith("#"):
                continue
            assignment = re.match(r"\s*([a-z_]\w*)\s*=(?!=)\s*(.+)$", code)
            if assignment:
                self.assignments.append((line_number, assignment.group(1), assignment.group(2)))
            if ".output(" not in code:
                continue
            where = f"{path}:{line_number}"
            bare = strip_strings(code)
            if bare.count("(") != bare.count(")"):
                raise DeckError(f"{where}: unbalanced parentheses")
            named = re.search(r"\.output\(\s*([\"'])(.*?)\1", code)
            if not named or not named.group(2).strip():
                raise DeckError(f"{where}: output without a rule name")
            receiver = code[: code.index(".output(")]
            self.outputs.setdefault(named.group(2), []).append((line_number, receiver))

        if not self.outputs:
            raise DeckError(f"{path}: no rule outputs found")

        # read every distance once, so that a garbled one fails whichever rule is asked for
        for line, _, value in self.assignments:
            self.thresholds(value, f"{path}:{line}")
        for outputs in self.outputs.values():
            for line, receiver in outputs:
                self.thresholds(receiver, f"{path}:{line}")

    def thresholds(self, code, where):
        """Distances of the checks written in one expression."""
        found = set()
        code = strip_strings(code)
        for call in re.finditer(r"\.(\w+)\(", code):
            method = call.group(1)
            if method in CHECK_ARGUMENT:
                arguments = call_arguments(code, call.end() - 1)
                index = CHECK_ARGUMENT[method]
                if len(arguments) <= index:
                    raise DeckError(f"{where}: {method} has no distance")
                argument = arguments[index]
                if looks_numeric(argument):
                    found.add(number(argument, where))
            elif method == "with_area":
                arguments = call_arguments(code, call.end() - 1)
                if len(arguments) == 1 and ".." in arguments[0]:
                    bound = arguments[0].split("..", 1)[1]
                elif len(arguments) == 2:
                    bound = arguments[1]
                else:
                    raise DeckError(f"{where}: with_area has no bound")
                found.add(number(bound, where))
            elif method == "drc":
                arguments = call_arguments(code, call.end() - 1)
                # "==" selects shapes of one size, so only inequalities are checks
                for condition in re.finditer(r"\b(width|space|length|area)\s*(<=|>=|<|>)\s*([^\s)]+)", arguments[0]):
                    found.add(number(condition.group(3), where))
        return found

    def traced(self, code, before, where, depth=0):
        """Thresholds of an expression, or of the assignments that built its inputs."""
        found = self.thresholds(code, where)
        if found or depth > 8:
            return found
        names = re.findall(r"(?<![\w.])([a-z_]\w*)\b(?!\s*\()", strip_strings(code))
        for name in dict.fromkeys(names):
            earlier = [a for a in self.assignments if a[1] == name and a[0] < before]
            if earlier:
                line, _, value = earlier[-1]
                found |= self.traced(value, line, f"{self.path}:{line}", depth + 1)
        return found

    def values(self, name, select=None):
        outputs = self.outputs.get(name)
        if not outputs:
            raise RuleMismatch(f"{name}: the KLayout deck has no rule of this name")
        if select:
            outputs = [o for o in outputs if select in re.findall(r"\w+", o[1])]
            if not outputs:
                raise RuleMismatch(f"{name}: no KLayout statement on {select}")
        found = set()
        for line, receiver in outputs:
            found |= self.traced(receiver, line, f"{self.path}:{line}")
        if not found:
            raise RuleMismatch(f"{name}: the KLayout deck states no distance for it")
        return sorted(found)


# Magic deck

# position of the distance among a statement's fields, and whether it is an area
MAGIC_DISTANCE = {
    "width": (1, False),
    "maxwidth": (1, False),
    "spacing": (2, False),
    "widespacing": (3, False),
    "surround": (2, False),
    "overhang": (2, False),
    "extend": (2, False),
    "edge": (2, False),
    "edge4way": (2, False),
    "area": (1, True),
    "cifwidth": (1, False),
    "cifspacing": (2, False),
}
MAGIC_NO_DISTANCE = {"rect_only", "exact_overlap", "angles", "cifmaxwidth", "no_overlap", "stepsize"}
CIF_UNIT_NM = {"nanometers": 1.0, "angstroms": 0.1, "": 10.0}


class MagicStatement:
    def __init__(self, line, fields, message):
        self.line = line
        self.fields = fields
        self.message = message
        self.value_um = None
        tag = re.search(r"\(([^()]*)\)\s*$", message or "")
        self.tag = tag.group(1).strip() if tag else ""

    def mentions(self, name):
        pattern = rf"(?<![\w./]){re.escape(name)}(?![\w/]|\.\w)"
        return bool(re.search(pattern, self.tag))

    def layers(self):
        return set(re.findall(r"\w+", " ".join(self.fields[1:])))


def expression(tag):
    """Terms of a tag such as 'via.2 - 2 * via.4a', or None if it is not a sum of rules."""
    terms = []
    parts = re.split(r"\s*([+-])\s*", tag.strip())
    sign = 1
    for index, part in enumerate(parts):
        if index % 2:
            sign = 1 if part == "+" else -1
            continue
        term = re.fullmatch(rf"(?:(\d+)\s*\*\s*)?({RULE_NAME})", part)
        if not term:
            return None
        terms.append((sign * int(term.group(1) or 1), term.group(2)))
    return terms


def magic_statements(text, path):
    """Continued statements of each top-level section, as {section: [(line, text)]}."""
    sections, current, pending, start = {}, None, "", 0
    for line_number, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if not pending and (not stripped or stripped.startswith("#")):
            continue
        if not pending:
            start = line_number
        if stripped.endswith("\\"):
            pending += stripped[:-1] + " "
            continue
        statement, pending = pending + stripped, ""
        if current is None:
            current = statement.split()[0]
            sections.setdefault(current, [])
        elif statement == "end":
            current = None
        else:
            sections[current].append((start, statement))
    if pending or current is not None:
        raise DeckError(f"{path}: the file ends inside a section")
    return sections


def split_statement(statement):
    if '"' not in statement:
        return statement.split(), None
    head, _, rest = statement.partition('"')
    # Two rect_only statements in the kit's file leave the message quote open, so a
    # message without a closing quote is read to the end of the statement.
    message = rest.split('"', 1)[0]
    return head.split(), message


class MagicDeck:
    def __init__(self, path):
        self.path = path
        sections = magic_statements(read_text(path), path)
        if "drc" not in sections or "cifoutput" not in sections:
            raise DeckError(f"{path}: no drc or cifoutput section")

        cif_styles, style = {}, None
        for line, statement in sections["cifoutput"]:
            fields = statement.split()
            if fields[0] == "style":
                style = fields[1]
            elif fields[0] == "scalefactor":
                if style is None or len(fields) < 2:
                    raise DeckError(f"{path}:{line}: scalefactor outside a style")
                unit = fields[2] if len(fields) > 2 else ""
                if unit not in CIF_UNIT_NM or not fields[1].isdigit():
                    raise DeckError(f"{path}:{line}: unreadable scalefactor")
                cif_styles[style] = (int(fields[1]), CIF_UNIT_NM[unit])

        self.statements = []
        drc_scale, cif_style, variants, declared = 1, None, None, None
        for line, statement in sections["drc"]:
            where = f"{path}:{line}"
            fields, message = split_statement(statement)
            keyword = fields[0]
            if keyword == "style":
                declared = set()
                if "variants" in fields:
                    listed = " ".join(fields[fields.index("variants") + 1 :])
                    declared = set(re.findall(r"\((\w*)\)", listed))
                variants = declared
            elif keyword == "scalefactor":
                if len(fields) != 2 or not fields[1].isdigit() or int(fields[1]) < 1:
                    raise DeckError(f"{where}: unreadable drc scalefactor")
                drc_scale = int(fields[1])
            elif keyword == "cifstyle":
                cif_style = fields[1] if len(fields) > 1 else None
            elif keyword == "variants":
                listed = " ".join(fields[1:])
                variants = declared if listed.strip() == "*" else set(re.findall(r"\((\w*)\)", listed))
            elif keyword in MAGIC_DISTANCE or keyword in MAGIC_NO_DISTANCE:
                if variants is None:
                    raise DeckError(f"{where}: rule before the drc style")
                if "full" not in variants:
                    continue
                item = MagicStatement(line, fields, message)
                if keyword in MAGIC_DISTANCE:
                    index, area = MAGIC_DISTANCE[keyword]
                    if len(fields) <= index + 1 or not fields[index + 1].isdigit():
                        raise DeckError(f"{where}: {keyword} without an integer distance")
                    item.value_um = (int(fields[index + 1]), area, keyword.startswith("cif"))
                elif message is None and keyword != "exact_overlap":
                    raise DeckError(f"{where}: {keyword} without a message")
                self.statements.append(item)
            else:
                raise DeckError(f"{where}: unknown drc statement '{keyword}'")

        if declared is None or "full" not in declared:
            raise DeckError(f"{path}: the drc style has no full variant")
        if not self.statements:
            raise DeckError(f"{path}: no drc rules found")
        style = cif_style or next(iter(cif_styles), None)
        if style not in cif_styles:
            raise DeckError(f"{path}: no scalefactor for cif style {style}")

        # internal unit = scale * CIF unit; drc distances are internal units / drc scale
        scale, cif_nm = cif_styles[style]
        self.unit_um = scale * cif_nm / drc_scale / 1000
        self.cif_unit_um = cif_nm / 1000
        for item in self.statements:
            if item.value_um is not None:
                raw, area, cif = item.value_um
                unit = self.cif_unit_um if cif else self.unit_um
                item.value_um = raw * unit * unit if area else raw * unit

    def mentioning(self, name, measures=MEASURES):
        return [
            s for s in self.statements
            if s.mentions(name) or any(term == name for _, term in measures.get(s.tag, []))
        ]

    def values(self, name, select=None):
        """Distinct values Magic states under a tag that is exactly this name."""
        found = {round(s.value_um, 9) for s in self.chosen(name, select) if s.tag == name}
        if not found:
            raise RuleMismatch(f"{name}: Magic states no distance for it alone")
        return sorted(found)

    def chosen(self, name, select=None, measures=MEASURES):
        """Statements with a distance that bear on the name, on the selected layer."""
        statements = self.mentioning(name, measures)
        if not statements:
            raise RuleMismatch(f"{name}: Magic's rules have no statement of this name")
        statements = [s for s in statements if s.value_um is not None]
        if not statements:
            raise RuleMismatch(f"{name}: Magic's rules state no distance for it")
        if select:
            statements = [s for s in statements if select in s.layers()]
            if not statements:
                raise RuleMismatch(f"{name}: no Magic statement on {select}")
        return statements


# the check of one table entry

def check(name, value, deck, rules, decks, select=SELECT, measures=MEASURES):
    """Raises RuleMismatch unless the named deck states exactly this value for the rule."""
    if deck == "klayout":
        found = decks["klayout"].values(name, select.get(("klayout", name)))
        if len(found) != 1:
            raise RuleMismatch(f"{name}: the KLayout deck states several values {found}")
        if not math.isclose(found[0], value, abs_tol=TOLERANCE_UM):
            raise RuleMismatch(f"{name}: the table has {value} um, the KLayout deck {found[0]} um")
        return

    if deck != "magic":
        raise RuleMismatch(f"{name}: unknown deck '{deck}'")

    table = {key: entry[0] for key, entry in rules.items()}
    table[name] = value
    for statement in decks["magic"].chosen(name, select.get(("magic", name)), measures):
        where = f"{decks['magic'].path}:{statement.line}"
        terms = measures.get(statement.tag) or expression(statement.tag)
        if terms is None:
            raise RuleMismatch(f"{name}: can't read the tag '({statement.tag})' at {where}")
        missing = [term for _, term in terms if term not in table]
        if missing:
            raise RuleMismatch(f"{name}: Magic states ({statement.tag}) at {where}, and the table lacks {missing}")
        expected = sum(coefficient * table[term] for coefficient, term in terms)
        if not math.isclose(statement.value_um, expected, abs_tol=TOLERANCE_UM):
            raise RuleMismatch(
                f"{name}: Magic states {statement.value_um:.4f} um for ({statement.tag}) at {where}, "
                f"the table gives {expected:.4f} um"
            )

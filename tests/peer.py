import difflib
import gzip
import json
import re
import sys

# a missing package must read as an error, never as a disagreement
try:
    from liberty.parser import parse_multi_liberty
    from liberty.types import (ArithExpression, EscapedString, Group,
                               NameBitSelection, WithUnit)
except ImportError as problem:
    print(f"peer: error: liberty-parser is not installed ({problem}), run make peer")
    sys.exit(2)

SHOWN = 20
DECIMAL = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?\Z")
TABLE = re.compile(r"(?:values|index_\d+)\Z")
BLANK = " \t\r\n\\"


class Garbled(Exception):
    pass


# inputs

def read_liberty(path):
    try:
        if path.endswith(".gz"):
            with gzip.open(path, "rt", encoding="latin-1", newline="") as stream:
                text = stream.read()
        else:
            with open(path, encoding="latin-1", newline="") as stream:
                text = stream.read()
    except OSError as problem:
        raise Garbled(f"cannot read {path}: {problem}")
    try:
        return parse_multi_liberty(text)
    except Exception as problem:
        raise Garbled(f"liberty-parser cannot parse {path}: {problem}")


def read_tree(path):
    try:
        with open(path, encoding="utf-8") as stream:
            nodes = json.load(stream)
    except OSError as problem:
        raise Garbled(f"cannot read {path}: {problem}")
    except ValueError as problem:
        raise Garbled(f"{path} is not JSON: {problem}")
    check_nodes(nodes, "tree")
    return nodes


def text_list(value, size=None):
    return (isinstance(value, list) and all(isinstance(item, str) for item in value)
            and (size is None or len(value) == size))


def flag_list(value, size):
    return isinstance(value, list) and len(value) == size and all(item in (0, 1) for item in value)


def check_nodes(nodes, where):
    if not isinstance(nodes, list):
        raise Garbled(f"{where}: a node list must be a JSON array")
    for node in nodes:
        kind = node[0] if isinstance(node, list) and node else None
        if kind == "group" and len(node) == 4 and isinstance(node[1], str) and text_list(node[2]):
            check_nodes(node[3], f"{where}/{node[1]}")
        elif kind == "simple" and len(node) == 4 and isinstance(node[1], str) \
                and isinstance(node[2], str) and node[3] in (0, 1):
            pass
        elif kind == "complex" and len(node) == 4 and isinstance(node[1], str) \
                and text_list(node[2]) and flag_list(node[3], len(node[2])):
            pass
        elif kind == "define" and len(node) == 2 and text_list(node[1], 3):
            pass
        elif kind == "comment" and len(node) == 2 and isinstance(node[1], str):
            pass
        else:
            raise Garbled(f"{where}: not a Liberty node: {json.dumps(node)[:80]}")


# values

def unquote(text):
    if len(text) >= 2 and text[0] == '"' and text[-1] == '"':
        return text[1:-1], 1
    return text, 0


def peer_text(value):
    if isinstance(value, (EscapedString, ArithExpression)):
        return value.value
    if isinstance(value, WithUnit):
        return f"{value.value!r}{value.unit}"
    return str(value)


def shown(text, quoted):
    return f'"{text}"' if quoted else text


def peer_shown(value):
    if isinstance(value, EscapedString):
        return f'"{value.value}"'
    return peer_text(value)


def to_int(text):
    return int(text) if re.fullmatch(r"[-+]?\d+", text) else None


def to_float(text):
    return float(text) if DECIMAL.match(text) else None


# liberty-parser turns unquoted numbers into int or float, 1ns into
# WithUnit(1.0, "ns"), A[3:0] into NameBitSelection and strips the quotes of
# a string into EscapedString, so each case is undone here
def same_value(text, quoted, value):
    if isinstance(value, EscapedString):
        return quoted == 1 and text == value.value
    if quoted:
        return False
    if isinstance(value, (int, float)):
        number = to_int(text)
        if number is None:
            number = to_float(text)
        return number is not None and number == value
    if isinstance(value, WithUnit):
        unit = value.unit
        number = to_float(text[:-len(unit)]) if text.endswith(unit) else None
        return number is not None and number == value.value
    if isinstance(value, ArithExpression):
        return re.sub(r"\s", "", text) == re.sub(r"\s", "", value.value)
    if isinstance(value, NameBitSelection):
        return text == str(value)
    if isinstance(value, str):
        return text == value
    return False


def table_items(text):
    return [item.strip(BLANK) for item in text.split(",")]


def same_item(mine, theirs):
    left, right = to_float(mine), to_float(theirs)
    if left is not None and right is not None:
        return left == right
    return left is None and right is None and mine == theirs


# comparison

class Comparison:

    def __init__(self):
        self.agreed = dict(groups=0, attributes=0, table_values=0, defines=0)
        self.total = dict(groups=0, attributes=0, table_values=0, defines=0)
        self.comments = 0
        self.peer_only = 0
        self.differences = []

    def differ(self, path, message):
        self.differences.append(f"{path}: {message}")

    def count(self, nodes):
        for node in nodes:
            kind = node[0]
            if kind == "group":
                self.total["groups"] += 1
                self.count(node[3])
            elif kind in ("simple", "complex"):
                self.total["attributes"] += 1
                if kind == "complex" and TABLE.match(node[1]):
                    self.total["table_values"] += sum(len(table_items(value)) for value in node[2])
            elif kind == "define":
                self.total["defines"] += 1
            else:
                self.comments += 1

    def run(self, tree, peer_groups):
        self.count(tree)
        self.children(tree, Group("<top>", groups=peer_groups), "")

    def children(self, nodes, peer, path):
        groups = [node for node in nodes if node[0] == "group"]
        attributes = [node for node in nodes if node[0] in ("simple", "complex")]
        defines = [node for node in nodes if node[0] == "define"]

        names = {}
        for node in groups:
            key = group_key(node)
            names[key] = names.get(key, 0) + 1
        seen = {}
        for mine, theirs in self.align(groups, peer.groups, group_key, peer_group_key,
                                       path, "group", describe_group, describe_peer_group):
            key = group_key(mine)
            seen[key] = seen.get(key, 0) + 1
            here = f"{path}/{describe_group(mine)}"
            if names[key] > 1:
                here += f"[{seen[key]}]"
            self.group(mine, theirs, here)

        for mine, theirs in self.align(attributes, peer.attributes,
                                       lambda node: node[1], lambda item: item.name,
                                       path, "attribute", lambda node: node[1],
                                       lambda item: item.name):
            self.attribute(mine, theirs, f"{path}/{mine[1]}")

        for mine, theirs in self.align(defines, peer.defines,
                                       lambda node: tuple(unquote(arg)[0] for arg in node[1]),
                                       lambda item: (item.attribute_name, item.group_name,
                                                     item.attribute_type),
                                       path, "define", describe_define, describe_peer_define):
            mine_args = [unquote(arg)[0] for arg in mine[1]]
            theirs_args = [item if isinstance(item, str) else str(item) for item in
                           (theirs.attribute_name, theirs.group_name, theirs.attribute_type)]
            if mine_args == theirs_args:
                self.agreed["defines"] += 1
            else:
                self.differ(f"{path}/define", f"tree {describe_define(mine)}, "
                            f"peer {describe_peer_define(theirs)}")

    # pairs of equal count are compared in order, which names both ends of a
    # swap; otherwise the names are aligned so that a dropped or added node
    # is named once rather than shifting every later pair
    def align(self, mine, theirs, mine_key, theirs_key, path, what, mine_name, theirs_name):
        if len(mine) == len(theirs):
            return list(zip(mine, theirs))
        pairs = []
        matcher = difflib.SequenceMatcher(None, [mine_key(node) for node in mine],
                                          [theirs_key(item) for item in theirs], autojunk=False)
        for operation, first, last, peer_first, peer_last in matcher.get_opcodes():
            if operation in ("equal", "replace"):
                size = min(last - first, peer_last - peer_first)
                pairs.extend(zip(mine[first:first + size], theirs[peer_first:peer_first + size]))
                first += size
                peer_first += size
            for node in mine[first:last]:
                self.differ(path or "/", f"{what} {mine_name(node)} is missing in the peer")
            for item in theirs[peer_first:peer_last]:
                self.peer_only += 1
                self.differ(path or "/", f"the peer has an extra {what} {theirs_name(item)}")
        return pairs

    def group(self, mine, theirs, path):
        if mine[1] != theirs.group_name:
            self.differ(path, f"group type {mine[1]} in the tree, {theirs.group_name} in the peer")
            return
        arguments = [unquote(arg) for arg in mine[2]]
        if len(arguments) == len(theirs.args) and all(
                same_value(text, quoted, value) for (text, quoted), value in zip(arguments, theirs.args)):
            self.agreed["groups"] += 1
        else:
            self.differ(path, f"group arguments ({', '.join(mine[2])}) in the tree, "
                        f"({', '.join(peer_shown(value) for value in theirs.args)}) in the peer")
        self.children(mine[3], theirs, path)

    def attribute(self, mine, theirs, path):
        kind, name = mine[0], mine[1]
        if name != theirs.name:
            self.differ(path, f"attribute {name} in the tree, {theirs.name} in the peer")
            return
        complex_peer = isinstance(theirs.value, list)
        if (kind == "complex") != complex_peer:
            self.differ(path, f"{kind} attribute in the tree, "
                        f"{'complex' if complex_peer else 'simple'} in the peer")
            return

        if kind == "simple":
            if same_value(mine[2], mine[3], theirs.value):
                self.agreed["attributes"] += 1
            else:
                self.differ(path, f"tree {shown(mine[2], mine[3])}, peer {peer_shown(theirs.value)}")
            return

        values, flags = mine[2], mine[3]
        if len(values) != len(theirs.value):
            self.differ(path, f"{len(values)} values in the tree, {len(theirs.value)} in the peer")
            return
        if TABLE.match(name):
            agree = self.table(values, flags, theirs.value, path)
        else:
            agree = True
            for index, (text, quoted, value) in enumerate(zip(values, flags, theirs.value), 1):
                if not same_value(text, quoted, value):
                    agree = False
                    self.differ(f"{path}[{index}]", f"tree {shown(text, quoted)}, "
                                f"peer {peer_shown(value)}")
        if agree:
            self.agreed["attributes"] += 1

    def table(self, values, flags, peer_values, path):
        agree = True
        for row, (text, quoted, value) in enumerate(zip(values, flags, peer_values), 1):
            here = f"{path}[{row}]"
            if quoted != isinstance(value, EscapedString):
                self.differ(here, f"tree {shown(text, quoted)}, peer {peer_shown(value)}")
                agree = False
                continue
            mine_items = table_items(text)
            # equal text gives equal doubles, so only rows that differ are parsed
            if quoted and text == value.value:
                self.agreed["table_values"] += len(mine_items)
                continue
            theirs_items = table_items(peer_text(value)) if quoted else [peer_text(value)]
            if len(mine_items) != len(theirs_items):
                self.differ(here, f"{len(mine_items)} numbers in the tree, "
                            f"{len(theirs_items)} in the peer")
                agree = False
                continue
            for column, (mine, theirs) in enumerate(zip(mine_items, theirs_items), 1):
                if same_item(mine, theirs):
                    self.agreed["table_values"] += 1
                else:
                    self.differ(f"{here}[{column}]", f"tree {mine}, peer {theirs}")
                    agree = False
        return agree

    def summary(self):
        verdict = "agree" if self.agrees() else "disagree"
        counts = " ".join(f"{name} {self.agreed[name]}/{self.total[name]}" for name in self.total)
        line = f"peer: {verdict} {counts}"
        if self.peer_only:
            line += f" peer_only {self.peer_only}"
        return line + f" (comments not compared: {self.comments})"

    def agrees(self):
        return not self.differences and self.agreed == self.total


def group_key(node):
    return node[1], tuple(unquote(arg)[0] for arg in node[2])


def peer_group_key(group):
    return group.group_name, tuple(peer_text(value) for value in group.args)


def describe_group(node):
    return f"{node[1]}({', '.join(unquote(arg)[0] for arg in node[2])})"


def describe_peer_group(group):
    return f"{group.group_name}({', '.join(peer_text(value) for value in group.args)})"


def describe_define(node):
    return f"define({', '.join(node[1])})"


def describe_peer_define(item):
    return f"define({item.attribute_name}, {item.group_name}, {item.attribute_type})"


def main(arguments):
    if len(arguments) != 2:
        raise Garbled("usage: peer.py WRITTEN.lib TREE.json")
    written, tree_path = arguments
    tree = read_tree(tree_path)
    peer_groups = read_liberty(written)

    comparison = Comparison()
    comparison.run(tree, peer_groups)
    if comparison.total["groups"] == 0:
        raise Garbled(f"{tree_path}: the tree holds no group, so nothing was compared")

    print(comparison.summary())
    for line in comparison.differences[:SHOWN]:
        print(line)
    if len(comparison.differences) > SHOWN:
        print(f"... {len(comparison.differences) - SHOWN} more differences")
    return 0 if comparison.agrees() else 1


if __name__ == "__main__":
    # a crash inside the comparison must not read as a disagreement
    try:
        status = main(sys.argv[1:])
    except Garbled as problem:
        print(f"peer: error: {problem}")
        status = 2
    except Exception as problem:
        print(f"peer: error: {type(problem).__name__}: {problem}")
        status = 2
    sys.stdout.flush()
    sys.exit(status)

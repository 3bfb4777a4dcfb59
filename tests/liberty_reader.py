"""Liberty reader for the tests."""

import re

TOKEN = re.compile(r'"[^"]*"|[(){}:;,]|[^\s(){}:;,"]+')


class Group:
    def __init__(self, kind, args):
        self.kind = kind
        self.args = args
        self.attributes = {}
        self.groups = []

    def __repr__(self):
        return f"{self.kind} ({', '.join(self.args)})"

    def attribute(self, name, default=None):
        values = self.attributes.get(name)
        if values is None:
            assert default is not None, f"{self} has no {name}"
            return default
        assert len(values) == 1, f"{self} has {len(values)} {name} attributes"
        return values[0]

    def find(self, kind, *args, **attributes):
        """Child groups of a kind whose arguments and simple attributes match."""
        found = []
        for group in self.groups:
            if group.kind != kind or (args and tuple(group.args) != args):
                continue
            if all(group.attributes.get(name, [""]) == [value] for name, value in attributes.items()):
                found.append(group)
        return found

    def one(self, kind, *args, **attributes):
        found = self.find(kind, *args, **attributes)
        words = " ".join([*args, *(f"{name}={value}" for name, value in attributes.items())])
        assert len(found) == 1, f"{self}: {len(found)} {kind} groups with {words}, expected one"
        return found[0]


def read_liberty(path):
    assert path.is_file(), f"no Liberty at {path}"
    text = re.sub(r"/\*.*?\*/", " ", path.read_text(), flags=re.S).replace("\\\n", " ")
    tokens = TOKEN.findall(text)
    root = Group("file", [])
    stack = [root]
    position = 0
    while position < len(tokens):
        name = tokens[position]
        if name == "}":
            assert len(stack) > 1, f"{path}: unbalanced closing brace"
            stack.pop()
            position += 1
            continue
        following = tokens[position + 1] if position + 1 < len(tokens) else ""
        if following == ":":
            end = tokens.index(";", position)
            value = " ".join(tokens[position + 2:end]).strip('"')
            stack[-1].attributes.setdefault(name, []).append(value)
            position = end + 1
        elif following == "(":
            close = tokens.index(")", position)
            args = [token.strip('"') for token in tokens[position + 2:close] if token != ","]
            after = tokens[close + 1] if close + 1 < len(tokens) else ""
            if after == "{":
                group = Group(name, args)
                stack[-1].groups.append(group)
                stack.append(group)
            elif after == ";":
                stack[-1].attributes.setdefault(name, []).append(args)
            else:
                raise AssertionError(f"{path}: unparsed text after {name} ({', '.join(args)})")
            position = close + 2
        else:
            raise AssertionError(f"{path}: unparsed text at {name} {following}")
    assert stack == [root], f"{path}: unbalanced braces"
    (library,) = root.groups
    return library


def numbers(text):
    return [float(value) for value in text.replace(",", " ").split()]


class Table:
    def __init__(self, library, group, name):
        table = group.one(name)
        templates = [item for kind in ("lu_table_template", "power_lut_template")
                     for item in library.find(kind, table.args[0])]
        assert len(templates) == 1, f"{library}: no single template {table.args[0]}"
        self.name = f"{group} {name}"
        self.index_1 = numbers(table.attribute("index_1", templates[0].attribute("index_1"))[0])
        self.values = [numbers(row) for row in table.attribute("values")]

        # A one-axis table is one row along index_1.
        if "index_2" not in templates[0].attributes and "index_2" not in table.attributes:
            self.index_2 = None
            assert len(self.values) == 1 and len(self.values[0]) == len(self.index_1), \
                f"{self.name}: values do not match index_1"
            return
        self.index_2 = numbers(table.attribute("index_2", templates[0].attribute("index_2"))[0])
        assert len(self.values) == len(self.index_1), f"{self.name}: rows do not match index_1"
        assert all(len(row) == len(self.index_2) for row in self.values), \
            f"{self.name}: columns do not match index_2"

    def at(self, first, second=None):
        """Value at a grid point; a point off the grid fails."""
        assert first in self.index_1, f"{self.name}: {first} is not on index_1 {self.index_1}"
        if self.index_2 is None:
            assert second is None, f"{self.name}: a one-axis table has no index_2"
            return self.values[0][self.index_1.index(first)]
        assert second in self.index_2, f"{self.name}: {second} is not on index_2 {self.index_2}"
        return self.values[self.index_1.index(first)][self.index_2.index(second)]
